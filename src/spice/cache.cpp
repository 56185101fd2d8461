#include "spice/cache.h"

#include <dlfcn.h>
#include <ngspice/sharedspice.h>
#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <nlohmann/json.hpp>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace dd::spice {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string unquote(std::string text) {
  if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'')) return text.substr(1, text.size() - 2);
  return text;
}

fs::path locate(const std::string& name, const fs::path& beside, const std::vector<fs::path>& source_path) {
  fs::path file(name);
  if (file.is_absolute()) {
    if (fs::exists(file)) return file;
  } else {
    if (!beside.empty() && fs::exists(beside / file)) return beside / file;
    for (const auto& folder : source_path)
      if (fs::exists(folder / file)) return folder / file;
  }
  throw Error("ngspice would not find " + name);
}

struct Reference {
  std::string file;
  std::string section;  // empty for .include
};

// .lib and .include lines of a text, limited to one .lib section when a section is named
std::vector<Reference> references(const std::string& text, const std::string& section) {
  std::vector<Reference> found;
  std::istringstream lines(text);
  std::string line;
  bool inside = section.empty();
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    keyword = lower(keyword);
    if (keyword == ".lib") {
      std::string first, second;
      words >> first >> second;
      if (second.empty()) {
        // a section header inside a library file
        if (!section.empty()) inside = lower(unquote(first)) == lower(section);
      } else if (inside) {
        found.push_back({unquote(first), second});
      }
    } else if (keyword == ".endl") {
      if (!section.empty()) inside = false;
    } else if (inside && (keyword == ".include" || keyword == ".inc")) {
      std::string file;
      words >> file;
      found.push_back({unquote(file), ""});
    }
  }
  return found;
}

void follow(const std::string& text, const std::string& section, const fs::path& beside,
            const std::vector<fs::path>& source_path, std::set<std::string>& seen, std::vector<fs::path>& files) {
  for (const auto& reference : references(text, section)) {
    fs::path path = fs::weakly_canonical(locate(reference.file, beside, source_path));
    std::string visit = path.string() + "|" + lower(reference.section);
    if (!seen.insert(visit).second) continue;
    if (std::find(files.begin(), files.end(), path) == files.end()) files.push_back(path);
    follow(read_text(path), reference.section, path.parent_path(), source_path, seen, files);
  }
}

std::string expand_environment(std::string text) {
  static const std::regex variable(R"(\$([A-Za-z_][A-Za-z0-9_]*))");
  std::smatch match;
  while (std::regex_search(text, match, variable)) {
    const char* value = std::getenv(match[1].str().c_str());
    if (!value) throw Error("the environment variable " + match[1].str() + " is not set");
    text.replace(match.position(0), match.length(0), value);
  }
  return text;
}

// JSON of a map lists the names in order and writes each double so that it reads back the same,
// so an entry's values give the same text again after a round trip through the file.
std::string values_checksum(const std::map<std::string, double>& values) {
  return sha256_hex(nlohmann::json(values).dump());
}

fs::path libngspice_path() {
  Dl_info info;
  if (dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) == 0 || !info.dli_fname)
    throw Error("cannot find the loaded libngspice");
  return fs::path(info.dli_fname);
}

}  // namespace

std::set<std::string> names_of(const std::map<std::string, double>& values) {
  std::set<std::string> names;
  for (const auto& [name, value] : values) names.insert(name);
  return names;
}

std::string listed(const std::set<std::string>& names) {
  if (names.empty()) return "no values";
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr))
    throw Error("SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string text;
  for (unsigned int i = 0; i < length; ++i) {
    text += hex[digest[i] >> 4];
    text += hex[digest[i] & 15];
  }
  return text;
}

std::vector<fs::path> opened_files(const std::string& deck_text, const std::vector<fs::path>& source_path) {
  std::set<std::string> seen;
  std::vector<fs::path> files;
  follow(deck_text, "", fs::path(), source_path, seen, files);
  return files;
}

std::vector<fs::path> osdi_libraries(const fs::path& spiceinit) {
  std::vector<fs::path> libraries;
  std::istringstream lines(read_text(spiceinit));
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword, file;
    words >> keyword >> file;
    if (lower(keyword) != "osdi") continue;
    fs::path path(expand_environment(unquote(file)));
    if (!fs::exists(path)) throw Error(spiceinit.string() + " loads " + path.string() + ", which does not exist");
    libraries.push_back(path);
  }
  return libraries;
}

Cache::Cache(const fs::path& folder, CacheContext context) : folder_(folder), context_(std::move(context)) {
  std::string fixed = "spiceinit\n" + read_text(context_.spiceinit);
  for (const auto& library : osdi_libraries(context_.spiceinit))
    fixed += "osdi " + library.string() + "\n" + sha256_hex(read_text(library)) + "\n";
  fixed += "libngspice " + sha256_hex(read_text(libngspice_path())) + "\n";
  fixed += "corner " + context_.corner + "\nsimulator " + context_.simulator + "\n";
  fixed_digest_ = sha256_hex(fixed);
}

std::string Cache::file_digest(const fs::path& path) const {
  auto found = digests_.find(path.string());
  if (found != digests_.end()) return found->second;
  std::string digest = sha256_hex(read_text(path));
  digests_[path.string()] = digest;
  return digest;
}

std::string Cache::key(const std::string& deck_text, const std::string& request) const {
  std::string material = "drivedelay cache 2\n" + fixed_digest_ + "\ndeck\n" + deck_text + "\nrequest\n" + request + "\n";
  for (const auto& file : opened_files(deck_text, context_.source_path))
    material += "file " + file.string() + " " + file_digest(file) + "\n";
  return sha256_hex(material);
}

fs::path Cache::entry_path(const std::string& key) const { return folder_ / key.substr(0, 2) / (key + ".json"); }

std::optional<std::map<std::string, double>> Cache::find(const std::string& key,
                                                         const std::vector<std::string>& names) const {
  if (!enabled()) return std::nullopt;
  fs::path path = entry_path(key);
  if (!fs::exists(path)) return std::nullopt;
  std::string entry_name = "cache entry " + path.string();
  const std::string remedy = "; remove it and run again";

  nlohmann::json entry;
  try {
    entry = nlohmann::json::parse(read_text(path));
  } catch (const nlohmann::json::exception& error) {
    throw Error(entry_name + " is damaged (" + error.what() + ")" + remedy);
  }
  if (!entry.is_object() || !entry.contains("key") || entry["key"] != key || !entry.contains("values") ||
      !entry["values"].is_object())
    throw Error(entry_name + " is damaged" + remedy);

  // WHAT THE ENTRY ANSWERS
  std::set<std::string> asked(names.begin(), names.end());
  if (!entry.contains("names") || !entry["names"].is_array())
    throw Error(entry_name + " does not record which values it answers" + remedy);
  std::set<std::string> recorded;
  for (const auto& name : entry["names"]) {
    if (!name.is_string()) throw Error(entry_name + " records a value name that is not text" + remedy);
    recorded.insert(name.get<std::string>());
  }
  if (recorded != asked)
    throw Error(entry_name + " answers " + listed(recorded) + " but the request asks for " + listed(asked) + remedy);

  // VALUES
  std::map<std::string, double> values;
  for (auto& [name, value] : entry["values"].items()) {
    if (!value.is_number()) throw Error(entry_name + " holds a value " + name + " that is not a number" + remedy);
    values[name] = value.get<double>();
  }
  std::set<std::string> held = names_of(values);
  if (held != asked)
    throw Error(entry_name + " holds " + listed(held) + " but the request asks for " + listed(asked) + remedy);
  if (!entry.contains("checksum") || entry["checksum"] != values_checksum(values))
    throw Error(entry_name + " has values that do not match its checksum" + remedy);
  return values;
}

void Cache::store(const std::string& key, const std::vector<std::string>& names,
                  const std::map<std::string, double>& values, const std::string& label) const {
  if (!enabled()) return;
  std::set<std::string> asked(names.begin(), names.end());
  std::set<std::string> held = names_of(values);
  if (held != asked)
    throw Error(label + ": the run gave " + listed(held) + " but the request asks for " + listed(asked) +
                ", so nothing was cached");
  for (const auto& [name, value] : values)
    if (!std::isfinite(value)) throw Error(label + ": " + name + " is not a number, so nothing was cached");

  fs::path path = entry_path(key);
  fs::create_directories(path.parent_path());
  nlohmann::json entry;
  entry["key"] = key;
  entry["label"] = label;
  entry["names"] = asked;
  entry["values"] = values;
  entry["checksum"] = values_checksum(values);
  fs::path temporary = path;
  temporary += ".tmp" + std::to_string(getpid());
  {
    std::ofstream out(temporary);
    out << entry.dump(1) << "\n";
    if (!out) throw Error("cannot write " + temporary.string());
  }
  fs::rename(temporary, path);
}

}  // namespace dd::spice
