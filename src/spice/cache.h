#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace dd::spice {

// Every file that ngspice opens for a deck: each .lib and .include reached from the deck text,
// followed through the files it reaches, searched beside the including file and then on the source path.
std::vector<std::filesystem::path> opened_files(const std::string& deck_text,
                                                const std::vector<std::filesystem::path>& source_path);

// OSDI libraries that a .spiceinit loads, with $PDK_ROOT and $PDK expanded from the environment.
std::vector<std::filesystem::path> osdi_libraries(const std::filesystem::path& spiceinit);

std::string sha256_hex(const std::string& data);

// The names of a set of measured values, and such names as a list for messages
std::set<std::string> names_of(const std::map<std::string, double>& values);
std::string listed(const std::set<std::string>& names);

// What decides a result besides the deck text: the simulator and the files around it.
struct CacheContext {
  std::vector<std::filesystem::path> source_path;
  std::filesystem::path spiceinit;
  std::string corner;
  std::string simulator;  // version and options
};

class Cache {
 public:
  Cache(const std::filesystem::path& folder, CacheContext context);

  // SHA-256 over the rendered deck, every file it opens, the .spiceinit and its OSDI libraries,
  // the corner, the simulator and the measurement request.
  std::string key(const std::string& deck_text, const std::string& request) const;

  // `names` are the values that the request asks for. An entry answers them only when it records
  // those names, holds exactly those values and its checksum agrees; any other present entry throws
  // and is never a hit.
  std::optional<std::map<std::string, double>> find(const std::string& key,
                                                    const std::vector<std::string>& names) const;
  void store(const std::string& key, const std::vector<std::string>& names, const std::map<std::string, double>& values,
             const std::string& label) const;

  bool enabled() const { return !folder_.empty(); }

 private:
  std::filesystem::path entry_path(const std::string& key) const;
  std::string file_digest(const std::filesystem::path& path) const;

  std::filesystem::path folder_;
  CacheContext context_;
  std::string fixed_digest_;  // .spiceinit, OSDI libraries, libngspice
  mutable std::map<std::string, std::string> digests_;
};

}  // namespace dd::spice
