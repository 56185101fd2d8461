#pragma once

#include <cstdint>
#include <filesystem>
#include <set>
#include <string>
#include <toml++/toml.hpp>
#include <vector>

#include "common/error.h"

// Strict reading of the TOML files in config/: every failure throws dd::Error naming the file and key.
namespace dd::toml_file {

using View = toml::node_view<const toml::node>;

toml::table parse(const std::filesystem::path& path);

// An unknown key is refused, so a misspelt one can't drop its setting silently
void known_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where);

const toml::table& table_at(View node, const std::string& where);

template <typename T>
T required(View node, const std::string& where) {
  auto value = node.value_exact<T>();
  if (!value) throw Error(where + " is missing or has the wrong type");
  return *value;
}

double number(View node, const std::string& where);
double in_range(View node, const std::string& where, double low, double high, bool open_low = false);
int64_t count_in_range(View node, const std::string& where, int64_t low, int64_t high);
std::vector<std::string> strings(View node, const std::string& where, bool must_exist, bool unique = true);
std::string optional_text(View node, const std::string& where);

}  // namespace dd::toml_file
