#include "spice/deck.h"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace dd::spice {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

std::string format_number(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

DeckTemplate DeckTemplate::from_file(const std::filesystem::path& path) {
  return from_text(read_text(path), path.string());
}

DeckTemplate DeckTemplate::from_text(const std::string& text, const std::string& name) {
  DeckTemplate deck;
  deck.name_ = name;
  deck.text_ = text;
  if (text.empty() || text[0] == '\n' || text[0] == '.')
    throw Error(name + ": a deck starts with a title line");

  static const std::regex placeholder(R"(\{([A-Z][A-Z0-9_]*)\})");
  for (std::sregex_iterator it(text.begin(), text.end(), placeholder), end; it != end; ++it)
    deck.placeholders_.insert((*it)[1]);

  // .param lines of the form name={NAME}
  static const std::regex param_line(R"(^\s*\.param\s+(.*)$)", std::regex::icase);
  static const std::regex assignment(R"(([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\{([A-Z][A-Z0-9_]*)\})");
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (!std::regex_match(line, match, param_line)) continue;
    std::string rest = match[1];
    for (std::sregex_iterator it(rest.begin(), rest.end(), assignment), end; it != end; ++it) {
      if (lower((*it)[2]) == lower((*it)[1])) deck.parameters_.insert((*it)[2]);
    }
  }
  return deck;
}

std::string DeckTemplate::render(const std::map<std::string, std::string>& values) const {
  for (const auto& [key, value] : values)
    if (!placeholders_.count(key)) throw Error(name_ + ": unknown placeholder {" + key + "}");

  static const std::regex placeholder(R"(\{([A-Z][A-Z0-9_]*)\})");
  std::string out;
  out.reserve(text_.size() + 256);
  auto position = text_.cbegin();
  for (std::sregex_iterator it(text_.begin(), text_.end(), placeholder), end; it != end; ++it) {
    out.append(position, text_.cbegin() + it->position(0));
    auto found = values.find((*it)[1]);
    if (found == values.end()) throw Error(name_ + ": placeholder {" + (*it)[1].str() + "} is not filled");
    out += found->second;
    position = text_.cbegin() + it->position(0) + it->length(0);
  }
  out.append(position, text_.cend());
  return out;
}

}  // namespace dd::spice
