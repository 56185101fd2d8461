#include "liberty/reader.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string_view>

#include "common/error.h"
#include "common/files.h"

namespace dd::liberty {

namespace {

// SYNTAX TREE

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute, the list for a complex one
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  int line = 0;
  int indent = -1;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;

  const Attribute* simple(std::string_view name) const {
    for (const Attribute& attribute : attributes)
      if (!attribute.complex && attribute.name == name) return &attribute;
    return nullptr;
  }

  const Attribute* complex(std::string_view name) const {
    for (const Attribute& attribute : attributes)
      if (attribute.complex && attribute.name == name) return &attribute;
    return nullptr;
  }

  std::string value(std::string_view name) const {
    const Attribute* attribute = simple(name);
    return attribute ? attribute->values.front() : std::string();
  }
};

[[noreturn]] void fail(const std::string& source, int line, const std::string& message) {
  throw Error(source + ":" + std::to_string(line) + ": " + message);
}

std::string describe(const Group& group) {
  std::string text = group.type + " (";
  for (size_t i = 0; i < group.names.size(); ++i) text += (i ? ", " : "") + group.names[i];
  return text + ")";
}

// TOKENS

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
  int indent = -1;  // column of a token that starts its line
};

std::string show(const Token& token) {
  if (token.kind == Kind::end) return "the end of the file";
  if (token.kind == Kind::string) return "\"" + token.text + "\"";
  return "'" + token.text + "'";
}

bool is_punctuation(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"';
}

class Lexer {
 public:
  Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;
    if (!line_used_) token.indent = static_cast<int>(pos_ - line_start_);
    line_used_ = true;

    char c = text_[pos_];
    switch (c) {
      case '(': token.kind = Kind::open_paren; break;
      case ')': token.kind = Kind::close_paren; break;
      case '{': token.kind = Kind::open_brace; break;
      case '}': token.kind = Kind::close_brace; break;
      case ':': token.kind = Kind::colon; break;
      case ';': token.kind = Kind::semicolon; break;
      case ',': token.kind = Kind::comma; break;
      case '"': token.kind = Kind::string; token.text = read_string(); return token;
      default: token.kind = Kind::word; token.text = read_word(); return token;
    }
    token.text = std::string(1, c);
    ++pos_;
    return token;
  }

  // Passes over a list without keeping it, up to and including its closing parenthesis
  void skip_list(int open_line) {
    for (;;) {
      skip_blank();
      if (pos_ >= text_.size()) fail(source_, open_line, "list opened here is never closed");
      char c = text_[pos_];
      if (c == ')') {
        ++pos_;
        return;
      }
      if (c == '"') {
        read_string();
        continue;
      }
      if (c == '(' || c == '{' || c == '}' || c == ';') fail(source_, open_line, "list opened here is never closed");
      ++pos_;
      line_used_ = true;
    }
  }

 private:
  // Whitespace, /* */ comments and backslash line continuations
  void skip_blank() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        new_line(pos_ + 1);
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\') {
        if (!continuation()) fail(source_, line_, "stray backslash");
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string_view::npos) fail(source_, line_, "comment opened here is never closed");
        for (size_t p = text_.find('\n', pos_); p < close; p = text_.find('\n', p + 1)) new_line(p + 1);
        pos_ = close + 2;
      } else {
        return;
      }
    }
  }

  // A backslash followed by blanks up to the end of the line joins the next line
  bool continuation() {
    size_t p = pos_ + 1;
    while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
    if (p >= text_.size() || text_[p] != '\n') return false;
    pos_ = p + 1;
    ++line_;
    line_start_ = pos_;
    return true;
  }

  void new_line(size_t start) {
    ++line_;
    line_start_ = start;
    line_used_ = false;
  }

  std::string read_string() {
    int open_line = line_;
    std::string text;
    ++pos_;
    for (;;) {
      if (pos_ >= text_.size()) fail(source_, open_line, "quoted string opened here is never closed");
      char c = text_[pos_];
      if (c == '"') {
        ++pos_;
        return text;
      }
      if (c == '\\') {
        if (continuation()) continue;
        text += c;
        ++pos_;
        if (pos_ < text_.size() && text_[pos_] != '\n') text += text_[pos_++];
        continue;
      }
      if (c == '\n') fail(source_, open_line, "quoted string is not closed on its line");
      text += c;
      ++pos_;
    }
  }

  std::string read_word() {
    size_t start = pos_;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(c)) || is_punctuation(c) || c == '\\') break;
      if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      ++pos_;
    }
    return std::string(text_.substr(start, pos_ - start));
  }

  std::string_view text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
  size_t line_start_ = 0;
  bool line_used_ = false;  // a token already started on this line
};

// PARSER

// Groups that can only sit inside the given parents. Meeting one elsewhere means that the group
// around it lacks its closing brace, which is reported at that group's opening line.
const std::map<std::string_view, std::set<std::string_view>>& placement() {
  static const std::map<std::string_view, std::set<std::string_view>> parents = {
      {"library", {}},
      {"cell", {"library"}},
      {"lu_table_template", {"library"}},
      {"power_lut_template", {"library"}},
      {"operating_conditions", {"library"}},
      {"wire_load", {"library"}},
      {"wire_load_selection", {"library"}},
      {"pin", {"cell", "test_cell", "bus", "bundle"}},
      {"pg_pin", {"cell"}},
      {"test_cell", {"cell"}},
      {"leakage_power", {"cell"}},
      {"statetable", {"cell"}},
      {"ff", {"cell", "test_cell"}},
      {"latch", {"cell", "test_cell"}},
      {"timing", {"pin", "bus", "bundle"}},
      {"internal_power", {"pin", "bus", "bundle"}},
      {"cell_rise", {"timing"}},
      {"cell_fall", {"timing"}},
      {"rise_transition", {"timing"}},
      {"fall_transition", {"timing"}},
      {"rise_constraint", {"timing"}},
      {"fall_constraint", {"timing"}},
      {"rise_power", {"internal_power"}},
      {"fall_power", {"internal_power"}},
  };
  return parents;
}

class Parser {
 public:
  Parser(std::string_view text, const std::string& source, bool keep_values)
      : lexer_(text, source), source_(source), keep_values_(keep_values) {}

  Group parse() {
    Group root;
    parse_body(root, true);
    return root;
  }

 private:
  void parse_body(Group& group, bool top) {
    for (;;) {
      Token name = lexer_.next();
      if (name.kind == Kind::end) {
        if (top) return;
        unclosed(group, " is never closed");
      }
      if (name.kind == Kind::close_brace) {
        if (top) fail(source_, name.line, "closing brace without an open group");
        bool outdented = name.indent >= 0 && group.indent >= 0 && name.indent < group.indent;
        if (outdented && !misaligned_.line) misaligned_ = {group.line, describe(group), name.line};
        return;
      }
      if (name.kind != Kind::word)
        fail(source_, name.line, "expected an attribute or group name, found " + show(name));

      Token after = lexer_.next();
      if (after.kind == Kind::colon) {
        if (top) fail(source_, name.line, "attribute " + name.text + " outside the library group");
        group.attributes.push_back(simple_attribute(name));
      } else if (after.kind == Kind::open_paren) {
        list_statement(group, name, top);
      } else {
        fail(source_, name.line, "expected ':' or '(' after " + name.text + ", found " + show(after));
      }
    }
  }

  Attribute simple_attribute(const Token& name) {
    Token value = lexer_.next();
    if (value.kind != Kind::word && value.kind != Kind::string)
      fail(source_, name.line, "attribute " + name.text + " has no value");
    Token end = lexer_.next();
    if (end.kind != Kind::semicolon)
      fail(source_, name.line, "expected ';' after " + name.text + " : " + value.text + ", found " + show(end));
    return Attribute{name.text, {value.text}, false, name.line};
  }

  void list_statement(Group& group, const Token& name, bool top) {
    if (!keep_values_ && name.text == "values") {
      lexer_.skip_list(name.line);
      expect_semicolon(name);
      return;
    }

    std::vector<std::string> list;
    Token token = lexer_.next();
    while (token.kind != Kind::close_paren) {
      if (token.kind != Kind::word && token.kind != Kind::string)
        fail(source_, token.line, "expected a value in the list of " + name.text + ", found " + show(token));
      list.push_back(token.text);
      token = lexer_.next();
      if (token.kind == Kind::comma) {
        token = lexer_.next();
      } else if (token.kind != Kind::close_paren) {
        bool unclosed = token.kind == Kind::semicolon || token.kind == Kind::open_brace ||
                        token.kind == Kind::close_brace || token.kind == Kind::end;
        if (unclosed) fail(source_, name.line, "list of " + name.text + " opened here is never closed");
        fail(source_, token.line, "expected ',' or ')' in the list of " + name.text + ", found " + show(token));
      }
    }

    Token after = lexer_.next();
    if (after.kind == Kind::semicolon) {
      if (top) fail(source_, name.line, "attribute " + name.text + " outside the library group");
      group.attributes.push_back(Attribute{name.text, std::move(list), true, name.line});
    } else if (after.kind == Kind::open_brace) {
      check_placement(group, name, top);
      group.groups.push_back(Group{name.text, std::move(list), name.line, name.indent, {}, {}});
      parse_body(group.groups.back(), false);
    } else {
      fail(source_, name.line, "expected ';' or '{' after " + name.text + " (...), found " + show(after));
    }
  }

  void expect_semicolon(const Token& name) {
    Token end = lexer_.next();
    if (end.kind != Kind::semicolon)
      fail(source_, name.line, "expected ';' after " + name.text + " (...), found " + show(end));
  }

  void check_placement(const Group& group, const Token& name, bool top) {
    if (top) {
      if (name.text != "library") fail(source_, name.line, name.text + " group outside the library group");
      return;
    }
    auto rule = placement().find(name.text);
    if (rule == placement().end() || rule->second.count(group.type)) return;
    unclosed(group, " is not closed before " + name.text + " at line " + std::to_string(name.line));
  }

  // A brace to the left of its group's opening line shows which group lost its own brace. Without one,
  // the innermost open group is named.
  [[noreturn]] void unclosed(const Group& group, const std::string& detail) {
    if (misaligned_.line)
      fail(source_, misaligned_.line,
           misaligned_.group + " is never closed; the brace at line " + std::to_string(misaligned_.brace_line) +
               " lines up with an outer group");
    fail(source_, group.line, describe(group) + detail);
  }

  struct Misaligned {
    int line = 0;
    std::string group;
    int brace_line = 0;
  };

  Lexer lexer_;
  const std::string& source_;
  bool keep_values_;
  Misaligned misaligned_;
};

const Group& library_group(const Group& root, const std::string& source) {
  const Group* library = nullptr;
  for (const Group& group : root.groups) {
    if (library) fail(source, group.line, "a second library group; one is expected");
    library = &group;
  }
  if (!library) throw Error(source + ": no library group");
  if (library->names.size() != 1) fail(source, library->line, "library group needs exactly one name");
  return *library;
}

// NUMBERS AND UNITS

bool parse_number(std::string_view text, double& number) {
  if (!text.empty() && text.front() == '+') text.remove_prefix(1);
  if (text.empty()) return false;
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), number);
  return error == std::errc() && end == text.data() + text.size();
}

double number(const Attribute& attribute, const std::string& source) {
  double value = 0;
  if (!parse_number(attribute.values.front(), value))
    fail(source, attribute.line, attribute.name + " is not a number: \"" + attribute.values.front() + "\"");
  return value;
}

std::vector<double> number_list(const Attribute& attribute, const std::string& source) {
  std::vector<double> list;
  for (const std::string& part : attribute.values) {
    size_t pos = 0;
    while (pos < part.size()) {
      size_t start = part.find_first_not_of(", \t\r\n", pos);
      if (start == std::string::npos) break;
      size_t end = part.find_first_of(", \t\r\n", start);
      if (end == std::string::npos) end = part.size();
      double value = 0;
      if (!parse_number(std::string_view(part).substr(start, end - start), value))
        fail(source, attribute.line,
             attribute.name + " holds \"" + part.substr(start, end - start) + "\", which is not a number");
      list.push_back(value);
      pos = end;
    }
  }
  return list;
}

bool same_letters(std::string_view a, std::string_view b) {
  return a.size() == b.size() && std::equal(a.begin(), a.end(), b.begin(), [](char x, char y) {
           return std::tolower(static_cast<unsigned char>(x)) == std::tolower(static_cast<unsigned char>(y));
         });
}

// "1ns" against base "s": 1e-9. Zero when the text is no such unit.
double unit_scale(std::string_view text, std::string_view base) {
  size_t digits = 0;
  while (digits < text.size() && (std::isdigit(static_cast<unsigned char>(text[digits])) || text[digits] == '.'))
    ++digits;
  double count = 0;
  if (!parse_number(text.substr(0, digits), count) || count <= 0) return 0;

  std::string_view rest = text.substr(digits);
  if (rest.size() < base.size() || !same_letters(rest.substr(rest.size() - base.size()), base)) return 0;
  std::string_view prefix = rest.substr(0, rest.size() - base.size());
  if (prefix.empty()) return count;
  if (prefix.size() != 1) return 0;
  switch (prefix.front()) {
    case 'f': return count * 1e-15;
    case 'p': return count * 1e-12;
    case 'n': return count * 1e-9;
    case 'u': return count * 1e-6;
    case 'm': return count * 1e-3;
    case 'k': return count * 1e3;
    case 'M': return count * 1e6;
    default: return 0;
  }
}

// HEADER

struct UnitRule {
  const char* attribute;
  const char* base;
  bool required;
  double Header::*scale;
  std::string Header::*text;
};

const UnitRule unit_rules[] = {
    {"time_unit", "s", true, &Header::time_unit, &Header::time_unit_text},
    {"voltage_unit", "V", true, &Header::voltage_unit, &Header::voltage_unit_text},
    {"current_unit", "A", false, &Header::current_unit, &Header::current_unit_text},
    {"leakage_power_unit", "W", false, &Header::leakage_power_unit, &Header::leakage_power_unit_text},
    {"pulling_resistance_unit", "ohm", false, &Header::pulling_resistance_unit,
     &Header::pulling_resistance_unit_text},
};

struct NumberRule {
  const char* attribute;
  double Header::*field;
};

const NumberRule threshold_rules[] = {
    {"input_threshold_pct_rise", &Header::input_threshold_pct_rise},
    {"input_threshold_pct_fall", &Header::input_threshold_pct_fall},
    {"output_threshold_pct_rise", &Header::output_threshold_pct_rise},
    {"output_threshold_pct_fall", &Header::output_threshold_pct_fall},
    {"slew_lower_threshold_pct_rise", &Header::slew_lower_threshold_pct_rise},
    {"slew_upper_threshold_pct_rise", &Header::slew_upper_threshold_pct_rise},
    {"slew_lower_threshold_pct_fall", &Header::slew_lower_threshold_pct_fall},
    {"slew_upper_threshold_pct_fall", &Header::slew_upper_threshold_pct_fall},
};

const NumberRule nominal_rules[] = {
    {"nom_process", &Header::nom_process},
    {"nom_temperature", &Header::nom_temperature},
    {"nom_voltage", &Header::nom_voltage},
};

const Attribute& required(const Group& library, const char* name, const std::string& source) {
  const Attribute* attribute = library.simple(name);
  if (!attribute) fail(source, library.line, describe(library) + " has no " + name);
  return *attribute;
}

void read_units(const Group& library, const std::string& source, Header& header) {
  for (const UnitRule& rule : unit_rules) {
    const Attribute* attribute = library.simple(rule.attribute);
    if (!attribute) {
      if (rule.required) fail(source, library.line, describe(library) + " has no " + rule.attribute);
      continue;
    }
    const std::string& text = attribute->values.front();
    double scale = unit_scale(text, rule.base);
    if (scale == 0) fail(source, attribute->line, std::string("unknown ") + rule.attribute + " \"" + text + "\"");
    header.*rule.scale = scale;
    header.*rule.text = text;
  }

  const Attribute* load = library.complex("capacitive_load_unit");
  if (!load) fail(source, library.line, describe(library) + " has no capacitive_load_unit");
  std::string unit = load->values.size() == 2 ? load->values[1] : std::string();
  std::transform(unit.begin(), unit.end(), unit.begin(), [](unsigned char c) { return std::tolower(c); });
  double scale = load->values.size() == 2 ? unit_scale(load->values[0] + unit, "f") : 0;
  std::string text;
  for (size_t i = 0; i < load->values.size(); ++i) text += (i ? "," : "") + load->values[i];
  if (scale == 0) fail(source, load->line, "unknown capacitive_load_unit (" + text + ")");
  header.capacitance_unit = scale;
  header.capacitive_load_unit_text = text;
}

void read_thresholds(const Group& library, const std::string& source, Header& header) {
  for (const NumberRule& rule : threshold_rules) {
    const Attribute& attribute = required(library, rule.attribute, source);
    double value = number(attribute, source);
    if (value < 0 || value > 100)
      fail(source, attribute.line, std::string(rule.attribute) + " is " + attribute.values.front() +
                                       ", outside 0 to 100 percent");
    header.*rule.field = value;
  }

  auto check_order = [&](const char* lower, double low, double high) {
    if (low >= high)
      fail(source, required(library, lower, source).line,
           std::string(lower) + " must lie below the matching upper threshold");
  };
  check_order("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise,
              header.slew_upper_threshold_pct_rise);
  check_order("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall,
              header.slew_upper_threshold_pct_fall);

  const Attribute& derate = required(library, "slew_derate_from_library", source);
  header.slew_derate_from_library = number(derate, source);
  if (header.slew_derate_from_library <= 0)
    fail(source, derate.line, "slew_derate_from_library must be positive, not " + derate.values.front());

  for (const NumberRule& rule : nominal_rules)
    header.*rule.field = number(required(library, rule.attribute, source), source);
}

void read_templates(const Group& library, const std::string& source, Header& header) {
  for (const Group& group : library.groups) {
    if (group.type != "lu_table_template") continue;
    if (group.names.size() != 1) fail(source, group.line, "lu_table_template needs exactly one name");
    Template table;
    table.name = group.names.front();
    table.variable_1 = group.value("variable_1");
    table.variable_2 = group.value("variable_2");
    if (const Attribute* index = group.complex("index_1")) table.index_1 = number_list(*index, source);
    if (const Attribute* index = group.complex("index_2")) table.index_2 = number_list(*index, source);
    header.templates[table.name] = std::move(table);
  }
}

Header read_header(const Group& library, const std::string& source) {
  Header header;
  header.library_name = library.names.front();
  header.delay_model = library.value("delay_model");
  read_units(library, source, header);
  read_thresholds(library, source, header);
  header.operating_conditions = library.value("default_operating_conditions");
  read_templates(library, source, header);
  return header;
}

// TABLE INDEXES

const std::string& cell_name(const Group& cell, const std::string& source) {
  if (cell.names.size() != 1) fail(source, cell.line, "cell group needs exactly one name");
  return cell.names.front();
}

// The table's own index lines, else those of its template
void table_index(const Group& table, const Header& header, const std::string& source, std::string& template_name,
                 std::vector<double>& index_1, std::vector<double>& index_2) {
  template_name = table.names.empty() ? std::string() : table.names.front();
  const Template* shape = nullptr;
  auto found = header.templates.find(template_name);
  if (found != header.templates.end()) {
    shape = &found->second;
  } else if (!template_name.empty() && template_name != "scalar") {
    fail(source, table.line, table.type + " uses the template " + template_name + ", which is not defined");
  }

  const Attribute* own_1 = table.complex("index_1");
  const Attribute* own_2 = table.complex("index_2");
  index_1 = own_1 ? number_list(*own_1, source) : shape ? shape->index_1 : std::vector<double>();
  index_2 = own_2 ? number_list(*own_2, source) : shape ? shape->index_2 : std::vector<double>();
}

CellGrids read_grids(const Group& cell, const Header& header, const std::string& source) {
  CellGrids grids;
  grids.name = cell_name(cell, source);
  for (const Group& pin : cell.groups) {
    if (pin.type != "pin") continue;
    for (const Group& timing : pin.groups) {
      if (timing.type != "timing") continue;
      ArcGrid arc;
      arc.related_pin = timing.value("related_pin");
      arc.timing_type = timing.value("timing_type");
      if (arc.timing_type.empty()) arc.timing_type = "combinational";
      arc.timing_sense = timing.value("timing_sense");
      arc.when = timing.value("when");
      for (const Group& table : timing.groups) {
        arc.table = table.type;
        table_index(table, header, source, arc.template_name, arc.index_1, arc.index_2);
        for (const std::string& name : pin.names) {
          arc.pin = name;
          grids.tables.push_back(arc);
        }
      }
    }
  }
  return grids;
}

// WRITTEN LIBRARY

Table read_table(const Group& group, const Header& header, const std::string& source) {
  Table table;
  table_index(group, header, source, table.template_name, table.index_1, table.index_2);

  const Attribute* values = group.complex("values");
  if (!values) fail(source, group.line, group.type + " has no values");
  std::vector<std::vector<double>> rows;
  for (const std::string& row : values->values) {
    Attribute one{values->name, {row}, true, values->line};
    rows.push_back(number_list(one, source));
  }

  // 1-D and scalar tables keep one value per row
  if (table.index_2.empty()) {
    std::vector<double> flat;
    for (const auto& row : rows) flat.insert(flat.end(), row.begin(), row.end());
    size_t expected = table.index_1.empty() ? 1 : table.index_1.size();
    if (flat.size() != expected)
      fail(source, values->line,
           group.type + " holds " + std::to_string(flat.size()) + " values for " + std::to_string(expected) +
               " points");
    for (double value : flat) table.values.push_back({value});
    return table;
  }

  if (rows.size() != table.index_1.size())
    fail(source, values->line,
         group.type + " has " + std::to_string(rows.size()) + " rows for " + std::to_string(table.index_1.size()) +
             " index_1 values");
  for (const auto& row : rows)
    if (row.size() != table.index_2.size())
      fail(source, values->line,
           group.type + " has a row of " + std::to_string(row.size()) + " values for " +
               std::to_string(table.index_2.size()) + " index_2 values");
  table.values = std::move(rows);
  return table;
}

double optional_number(const Group& group, const char* name, const std::string& source) {
  const Attribute* attribute = group.simple(name);
  return attribute ? number(*attribute, source) : 0;
}

Pin read_pin(const Group& group, const std::string& name, const Header& header, const std::string& source) {
  Pin pin;
  pin.name = name;
  pin.direction = group.value("direction");
  pin.function = group.value("function");
  pin.clock = group.value("clock") == "true";
  pin.nextstate_type = group.value("nextstate_type");
  pin.capacitance = optional_number(group, "capacitance", source);
  pin.rise_capacitance = optional_number(group, "rise_capacitance", source);
  pin.fall_capacitance = optional_number(group, "fall_capacitance", source);
  pin.max_transition = optional_number(group, "max_transition", source);
  pin.max_capacitance = optional_number(group, "max_capacitance", source);
  static const std::set<std::string> read{"direction", "function", "clock", "nextstate_type", "capacitance",
                                          "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
                                          "related_power_pin", "related_ground_pin"};
  for (const Attribute& attribute : group.attributes)
    if (!attribute.complex && !read.count(attribute.name))
      pin.attributes.emplace_back(attribute.name, attribute.values.front());

  for (const Group& timing : group.groups) {
    if (timing.type != "timing") continue;
    TimingGroup arc;
    arc.related_pin = timing.value("related_pin");
    arc.timing_type = timing.value("timing_type");
    arc.timing_sense = timing.value("timing_sense");
    arc.when = timing.value("when");
    for (const Group& table : timing.groups) arc.tables[table.type] = read_table(table, header, source);
    pin.timing.push_back(std::move(arc));
  }
  return pin;
}

Cell read_cell(const Group& group, const Header& header, const std::string& source) {
  Cell cell;
  cell.name = cell_name(group, source);
  for (const Attribute& attribute : group.attributes) {
    if (attribute.complex) continue;
    if (attribute.name == "area")
      cell.area = number(attribute, source);
    else
      cell.attributes.emplace_back(attribute.name, attribute.values.front());
  }

  for (const Group& child : group.groups) {
    if (child.type == "pin") {
      for (const std::string& name : child.names) cell.pins.push_back(read_pin(child, name, header, source));
    } else if (child.type == "ff" || child.type == "latch") {
      StateGroup state;
      state.kind = child.type;
      if (child.names.size() > 0) state.variable_1 = child.names[0];
      if (child.names.size() > 1) state.variable_2 = child.names[1];
      for (const Attribute& attribute : child.attributes)
        if (!attribute.complex) state.attributes.emplace_back(attribute.name, attribute.values.front());
      cell.state.push_back(std::move(state));
    }
  }
  return cell;
}

}  // namespace

// PUBLIC

ShippedLibrary read_shipped_text(const std::string& text, const std::string& source_name) {
  Group root = Parser(text, source_name, false).parse();
  const Group& library = library_group(root, source_name);

  ShippedLibrary shipped;
  shipped.header = read_header(library, source_name);
  for (const Group& group : library.groups) {
    if (group.type != "cell") continue;
    CellGrids grids = read_grids(group, shipped.header, source_name);
    if (shipped.cells.count(grids.name)) fail(source_name, group.line, "cell " + grids.name + " is defined twice");
    std::string name = grids.name;
    shipped.cells.emplace(std::move(name), std::move(grids));
  }
  return shipped;
}

ShippedLibrary read_shipped(const std::filesystem::path& path) {
  return read_shipped_text(read_text(path), path.string());
}

WrittenLibrary read_written(const std::filesystem::path& path) {
  std::string source = path.string();
  std::string text = read_text(path);
  Group root = Parser(text, source, true).parse();
  const Group& library = library_group(root, source);

  WrittenLibrary written;
  written.header = read_header(library, source);
  for (const Group& group : library.groups)
    if (group.type == "cell") written.cells.push_back(read_cell(group, written.header, source));
  return written;
}

}  // namespace dd::liberty
