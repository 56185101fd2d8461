#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>

namespace dd::spice {

// A deck template from decks/. Placeholders are {NAME} with NAME in capitals; braces around anything
// else (such as {ramp+tset}) are ngspice expressions and stay as they are.
class DeckTemplate {
 public:
  static DeckTemplate from_file(const std::filesystem::path& path);
  static DeckTemplate from_text(const std::string& text, const std::string& name);

  const std::string& name() const { return name_; }
  const std::string& text() const { return text_; }
  const std::set<std::string>& placeholders() const { return placeholders_; }

  // Placeholders that set a .param of the same name in lower case, so alterparam can step them.
  const std::set<std::string>& parameters() const { return parameters_; }

  // Fills every placeholder. An unknown value name or an unfilled placeholder throws.
  std::string render(const std::map<std::string, std::string>& values) const;

 private:
  std::string name_;
  std::string text_;
  std::set<std::string> placeholders_;
  std::set<std::string> parameters_;
};

std::string format_number(double value);  // %.12g, as decks and alterparam take it

}  // namespace dd::spice
