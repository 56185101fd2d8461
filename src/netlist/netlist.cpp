#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "common/error.h"

namespace dd::netlist {

namespace fs = std::filesystem;

namespace {

// TEXT HELPERS

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool same_word(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

std::vector<std::string> read_lines(const fs::path& file, const std::string& kind) {
  std::ifstream in(file);
  if (!in) throw Error("cannot open the " + kind + " file " + file.string());

  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> split_words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

// LOGICAL LINES

struct Statement {
  std::vector<std::string> words;  // key=value pairs joined into one word
  std::size_t first = 0;           // index of the first physical line
  std::size_t last = 0;            // index of the last continuation line
};

bool is_comment_or_blank(const std::string& line) {
  const auto start = line.find_first_not_of(" \t");
  return start == std::string::npos || line[start] == '*';
}

// ngspice ends a line at a '$' or ';' that follows white space; CDL uses '$' the same way.
std::string strip_inline_comment(const std::string& line) {
  for (std::size_t i = 0; i < line.size(); ++i) {
    if ((line[i] == '$' || line[i] == ';') && (i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]))))
      return line.substr(0, i);
  }
  return line;
}

std::vector<std::string> statement_words(const std::string& text) {
  std::string spaced;
  for (char c : text) {
    if (c == '=')
      spaced += " = ";
    else
      spaced += c;
  }

  std::vector<std::string> words;
  const auto pieces = split_words(spaced);
  for (std::size_t i = 0; i < pieces.size(); ++i) {
    if (pieces[i] == "=" && !words.empty() && i + 1 < pieces.size()) {
      words.back() += "=" + pieces[++i];
    } else {
      words.push_back(pieces[i]);
    }
  }
  return words;
}

// Comment lines may sit between a statement and its '+' continuation, as ngspice allows.
std::vector<Statement> join_statements(const std::vector<std::string>& lines, const fs::path& file) {
  std::vector<Statement> statements;
  std::string text;
  bool open = false;

  auto finish = [&] {
    if (open) statements.back().words = statement_words(text);
    open = false;
  };

  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string body = strip_inline_comment(lines[index]);
    if (is_comment_or_blank(body)) continue;

    const auto start = body.find_first_not_of(" \t");
    if (start != std::string::npos && body[start] == '+') {
      if (!open)
        throw Error(file.string() + ":" + std::to_string(index + 1) + ": continuation line with nothing to continue");
      text += " " + body.substr(start + 1);
      statements.back().last = index;
      continue;
    }

    finish();
    statements.push_back(Statement{{}, index, index});
    text = body;
    open = true;
  }
  finish();

  return statements;
}

// DEVICE LINES

std::string where(const fs::path& file, const Statement& statement) {
  return file.string() + ":" + std::to_string(statement.first + 1);
}

int whole_count(double value, const std::string& key, const std::string& context) {
  const double rounded = std::round(value);
  if (rounded < 1 || std::fabs(value - rounded) > 1e-9)
    throw Error(context + ": " + key + " must be a positive whole number");
  return static_cast<int>(rounded);
}

Device read_device(const Statement& statement, const fs::path& file, const std::string& cell) {
  const auto& words = statement.words;
  const std::string context = where(file, statement) + " in cell " + cell;

  const char letter = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
  if (letter != 'X' && letter != 'M')
    throw Error(context + ": device " + words[0] + " is not a transistor; only X and M lines are read");
  if (words[0].size() < 2) throw Error(context + ": device " + words[0] + " has no name after its letter");

  std::size_t positional = 1;
  while (positional < words.size() && words[positional].find('=') == std::string::npos) ++positional;
  if (positional != 6)
    throw Error(context + ": device " + words[0] + " needs drain, gate, source, bulk and a model");

  Device device;
  device.name = words[0].substr(1);
  device.drain = words[1];
  device.gate = words[2];
  device.source = words[3];
  device.bulk = words[4];
  device.model = words[5];

  bool has_w = false;
  bool has_l = false;
  for (std::size_t i = positional; i < words.size(); ++i) {
    const auto equals = words[i].find('=');
    if (equals == std::string::npos)
      throw Error(context + ": device " + words[0] + " has " + words[i] + " among its parameters");
    const std::string key = lower(words[i].substr(0, equals));
    const std::string text = words[i].substr(equals + 1);
    static const std::set<std::string> read_keys{"w", "l", "ng", "m", "ad", "as", "pd", "ps"};
    if (!read_keys.count(key)) continue;

    double value = 0;
    try {
      value = parse_spice_number(text);
    } catch (const Error& error) {
      throw Error(context + ": device " + words[0] + ": " + error.what());
    }

    if (key == "w") {
      device.w = value;
      has_w = true;
    } else if (key == "l") {
      device.l = value;
      has_l = true;
    } else if (key == "ad") {
      device.ad = value;
    } else if (key == "as") {
      device.as = value;
    } else if (key == "pd") {
      device.pd = value;
    } else if (key == "ps") {
      device.ps = value;
    } else if (key == "ng") {
      device.ng = whole_count(value, "ng", context);
    } else {
      device.m = whole_count(value, "m", context);
    }
  }

  if (!has_w || !has_l) throw Error(context + ": device " + words[0] + " lacks w or l");
  if (device.w <= 0 || device.l <= 0) throw Error(context + ": device " + words[0] + " has a w or l that is not positive");
  return device;
}

// SUBCIRCUIT READER

Subckt read_subckt(const fs::path& file, const std::string& cell, const std::string& kind) {
  const auto lines = read_lines(file, kind);
  const auto statements = join_statements(lines, file);

  auto begins = std::find_if(statements.begin(), statements.end(), [&](const Statement& statement) {
    return statement.words.size() >= 2 && same_word(statement.words[0], ".subckt") &&
           same_word(statement.words[1], cell);
  });
  if (begins == statements.end())
    throw Error("cell " + cell + " is not in the " + kind + " file " + file.string());

  Subckt subckt;
  subckt.name = begins->words[1];
  for (std::size_t i = 2; i < begins->words.size(); ++i) {
    const std::string& word = begins->words[i];
    if (word.find('=') != std::string::npos || same_word(word, "params:")) break;
    subckt.ports.push_back(word);
  }

  auto ends = begins + 1;
  for (; ends != statements.end(); ++ends) {
    const std::string& head = ends->words[0];
    if (same_word(head, ".ends")) break;
    if (head[0] == '.')
      throw Error(where(file, *ends) + ": " + head + " inside cell " + cell + " before its .ends");

    Device device = read_device(*ends, file, cell);
    const bool repeated = std::any_of(subckt.devices.begin(), subckt.devices.end(),
                                      [&](const Device& other) { return same_word(other.name, device.name); });
    if (repeated) throw Error(where(file, *ends) + ": device " + device.name + " appears twice in cell " + cell);
    subckt.devices.push_back(device);
  }
  if (ends == statements.end())
    throw Error("cell " + cell + " in the " + kind + " file " + file.string() + " has no .ends");

  subckt.lines.assign(lines.begin() + static_cast<std::ptrdiff_t>(begins->first),
                      lines.begin() + static_cast<std::ptrdiff_t>(ends->last) + 1);
  return subckt;
}

// AGREEMENT

std::string micrometres(double metres) {
  std::ostringstream out;
  out.precision(6);
  out << metres * 1e6 << "u";
  return out.str();
}

bool close_enough(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
  return text;
}

void compare_devices(const Device& spice, const Device& cdl, std::vector<std::string>& problems) {
  auto text_field = [&](const char* field, const std::string& a, const std::string& b) {
    if (!same_word(a, b))
      problems.push_back("device " + spice.name + " " + field + ": " + a + " in SPICE, " + b + " in CDL");
  };
  text_field("drain", spice.drain, cdl.drain);
  text_field("gate", spice.gate, cdl.gate);
  text_field("source", spice.source, cdl.source);
  text_field("bulk", spice.bulk, cdl.bulk);
  text_field("model", spice.model, cdl.model);

  auto size_field = [&](const char* field, double a, double b) {
    if (!close_enough(a, b))
      problems.push_back("device " + spice.name + " " + field + ": " + micrometres(a) + " in SPICE, " +
                         micrometres(b) + " in CDL");
  };
  size_field("w", spice.w, cdl.w);
  size_field("l", spice.l, cdl.l);

  auto count_field = [&](const char* field, int a, int b) {
    if (a != b)
      problems.push_back("device " + spice.name + " " + field + ": " + std::to_string(a) + " in SPICE, " +
                         std::to_string(b) + " in CDL");
  };
  count_field("ng", spice.ng, cdl.ng);
  count_field("m", spice.m, cdl.m);
}

}  // namespace

// NUMBERS

double parse_spice_number(const std::string& text) {
  std::size_t position = 0;
  if (position < text.size() && (text[position] == '+' || text[position] == '-')) ++position;

  auto digits = [&] {
    const std::size_t start = position;
    while (position < text.size() && std::isdigit(static_cast<unsigned char>(text[position]))) ++position;
    return position - start;
  };
  std::size_t mantissa_digits = digits();
  if (position < text.size() && text[position] == '.') {
    ++position;
    mantissa_digits += digits();
  }
  if (mantissa_digits == 0) throw Error("'" + text + "' is not a SPICE number");

  // An 'e' only starts an exponent when digits follow it.
  long exponent = 0;
  std::string mantissa = text.substr(0, position);
  if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
    std::size_t look = position + 1;
    if (look < text.size() && (text[look] == '+' || text[look] == '-')) ++look;
    if (look < text.size() && std::isdigit(static_cast<unsigned char>(text[look]))) {
      const std::size_t start = position + 1;
      position = look;
      digits();
      exponent = std::strtol(text.substr(start, position - start).c_str(), nullptr, 10);
    }
  }

  const std::string rest = lower(text.substr(position));
  double factor = 1;
  if (rest.rfind("meg", 0) == 0) {
    exponent += 6;
  } else if (rest.rfind("mil", 0) == 0) {
    factor = 25.4e-6;
  } else if (!rest.empty()) {
    switch (rest[0]) {
      case 't': exponent += 12; break;
      case 'g': exponent += 9; break;
      case 'k': exponent += 3; break;
      case 'm': exponent -= 3; break;
      case 'u': exponent -= 6; break;
      case 'n': exponent -= 9; break;
      case 'p': exponent -= 12; break;
      case 'f': exponent -= 15; break;
      default: break;
    }
  }

  // Scale through the decimal exponent so that 1.12u reads as exactly the double nearest 1.12e-6.
  const std::string scaled = mantissa + "e" + std::to_string(exponent);
  return std::strtod(scaled.c_str(), nullptr) * factor;
}

// READERS

Subckt read_spice_subckt(const fs::path& spice_file, const std::string& cell) {
  return read_subckt(spice_file, cell, "SPICE");
}

Subckt read_cdl_subckt(const fs::path& cdl_file, const std::string& cell) { return read_subckt(cdl_file, cell, "CDL"); }

// Names, nets and models compare without regard to case, as ngspice and LVS both treat them.
void check_agree(const Subckt& spice, const Subckt& cdl) {
  std::vector<std::string> problems;

  if (!same_word(spice.name, cdl.name)) problems.push_back("cell name: " + spice.name + " in SPICE, " + cdl.name + " in CDL");
  const bool ports_agree = spice.ports.size() == cdl.ports.size() &&
                           std::equal(spice.ports.begin(), spice.ports.end(), cdl.ports.begin(), same_word);
  if (!ports_agree)
    problems.push_back("ports: (" + joined(spice.ports) + ") in SPICE, (" + joined(cdl.ports) + ") in CDL");

  std::map<std::string, const Device*> cdl_devices;
  for (const auto& device : cdl.devices) cdl_devices[lower(device.name)] = &device;

  for (const auto& device : spice.devices) {
    const auto match = cdl_devices.find(lower(device.name));
    if (match == cdl_devices.end()) {
      problems.push_back("device " + device.name + " is in SPICE but missing from CDL");
      continue;
    }
    compare_devices(device, *match->second, problems);
  }

  for (const auto& device : cdl.devices) {
    const bool in_spice = std::any_of(spice.devices.begin(), spice.devices.end(),
                                      [&](const Device& other) { return same_word(other.name, device.name); });
    if (!in_spice) problems.push_back("device " + device.name + " is in CDL but missing from SPICE");
  }

  if (problems.empty()) return;
  std::string message = "SPICE and CDL netlists of cell " + spice.name + " disagree in " +
                        std::to_string(problems.size()) + (problems.size() == 1 ? " place:" : " places:");
  for (const auto& problem : problems) message += "\n  " + problem;
  throw Error(message);
}

// LEF

DeviceRule device_rule(const Subckt& cell) {
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::fabs(b); };
  DeviceRule rule;
  for (const auto& device : cell.devices) {
    if (device.ng != 1) continue;
    std::string what = "cell " + cell.name + ", device " + device.name;
    if (device.ad <= 0 || device.as <= 0 || device.pd <= 0 || device.ps <= 0)
      throw Error(what + " lacks a positive ad, as, pd or ps");
    if (rule.length == 0) {
      rule.length = device.l;
      rule.diffusion = device.ad / device.w;
    }
    double w = device.w, d = rule.diffusion;
    if (!near(device.l, rule.length) || !near(device.ad, d * w) || !near(device.as, d * w) ||
        !near(device.pd, 2 * (w + d)) || !near(device.ps, 2 * (w + d)))
      throw Error(what + " breaks the rule of l = " + std::to_string(rule.length) + " m, ad = as = " +
                  std::to_string(d) + " m times w, pd = ps = 2 (w + " + std::to_string(d) + " m)");
  }
  if (rule.length == 0) throw Error("cell " + cell.name + " has no single-finger device to read the device rule from");
  return rule;
}

double lef_area(const fs::path& lef_file, const std::string& cell) {
  const auto lines = read_lines(lef_file, "LEF");

  std::vector<std::string> words;
  for (const auto& line : lines) {
    for (const auto& word : split_words(line.substr(0, line.find('#')))) words.push_back(word);
  }

  std::size_t index = 0;
  while (index + 1 < words.size() && !(same_word(words[index], "MACRO") && words[index + 1] == cell)) ++index;
  if (index + 1 >= words.size()) throw Error("cell " + cell + " is not in the LEF file " + lef_file.string());

  for (index += 2; index < words.size(); ++index) {
    if (same_word(words[index], "MACRO")) break;
    if (same_word(words[index], "END") && index + 1 < words.size() && words[index + 1] == cell) break;
    if (!same_word(words[index], "SIZE")) continue;

    if (index + 3 >= words.size() || !same_word(words[index + 2], "BY"))
      throw Error("MACRO " + cell + " in the LEF file " + lef_file.string() + " has a SIZE that is not 'w BY h'");
    char* end_width = nullptr;
    char* end_height = nullptr;
    const double width = std::strtod(words[index + 1].c_str(), &end_width);
    const double height = std::strtod(words[index + 3].c_str(), &end_height);
    if (*end_width != '\0' || *end_height != '\0' || width <= 0 || height <= 0)
      throw Error("MACRO " + cell + " in the LEF file " + lef_file.string() + " has an unreadable SIZE " +
                  words[index + 1] + " BY " + words[index + 3]);
    return width * height;
  }

  throw Error("MACRO " + cell + " in the LEF file " + lef_file.string() + " has no SIZE");
}

}  // namespace dd::netlist
