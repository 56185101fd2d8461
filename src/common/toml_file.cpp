#include "common/toml_file.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace dd::toml_file {

toml::table parse(const std::filesystem::path& path) {
  try {
    return toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw Error(path.string() + ": " + std::string(error.description()));
  }
}

void known_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table)
    if (!known.count(std::string(key.str())))
      throw Error(where + ": unknown key '" + std::string(key.str()) + "'");
}

const toml::table& table_at(View node, const std::string& where) {
  const toml::table* table = node.as_table();
  if (!table) throw Error(where + " is missing or not a table");
  return *table;
}

double number(View node, const std::string& where) {
  if (!node.is_integer() && !node.is_floating_point()) throw Error(where + " is missing or not a number");
  double value = *node.value<double>();
  if (!std::isfinite(value)) throw Error(where + " is not a finite number");
  return value;
}

double in_range(View node, const std::string& where, double low, double high, bool open_low) {
  double value = number(node, where);
  if (value < low || value > high || (open_low && value == low)) {
    char text[128];
    std::snprintf(text, sizeof text, " is %g, outside %s%g, %g]", value, open_low ? "(" : "[", low, high);
    throw Error(where + text);
  }
  return value;
}

int64_t count_in_range(View node, const std::string& where, int64_t low, int64_t high) {
  if (!node.is_integer()) throw Error(where + " is missing or not a whole number");
  int64_t value = *node.value<int64_t>();
  if (value < low || value > high)
    throw Error(where + " is " + std::to_string(value) + ", outside [" + std::to_string(low) + ", " +
                std::to_string(high) + "]");
  return value;
}

std::vector<std::string> strings(View node, const std::string& where, bool must_exist, bool unique) {
  std::vector<std::string> out;
  const toml::array* array = node.as_array();
  if (!array) {
    if (must_exist || node) throw Error(where + " is missing or not a list");
    return out;
  }
  for (const auto& item : *array) {
    auto text = item.value_exact<std::string>();
    if (!text || text->empty()) throw Error(where + " holds something that is not a name");
    if (unique && std::find(out.begin(), out.end(), *text) != out.end()) throw Error(where + " names " + *text + " twice");
    out.push_back(*text);
  }
  return out;
}

std::string optional_text(View node, const std::string& where) {
  if (!node) return {};
  auto text = node.value_exact<std::string>();
  if (!text) throw Error(where + " is not a string");
  return *text;
}

}  // namespace dd::toml_file
