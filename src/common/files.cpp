#include "common/files.h"

#include <unistd.h>

#include <fstream>
#include <sstream>
#include <system_error>

#include "common/error.h"

namespace dd {

nlohmann::json read_json(const std::filesystem::path& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path.string());
  try {
    return nlohmann::json::parse(in);
  } catch (const nlohmann::json::exception& error) {
    throw Error(path.string() + ": " + error.what());
  }
}

namespace fs = std::filesystem;

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path.string());
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void require_writable_folder(const fs::path& folder, const std::string& what) {
  if (folder.empty()) throw Error("no folder is given for the " + what);
  std::string named = "the " + what + " " + folder.string();

  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw Error(named + " cannot be created (" + error.message() + ")");
  if (!fs::is_directory(folder, error)) throw Error(named + " is not a folder");

  // PROBE
  fs::path probe = folder / (".drivedelay-probe-" + std::to_string(getpid()));
  {
    std::ofstream out(probe, std::ios::trunc);
    out << "probe\n";
    out.close();
    if (!out) throw Error(named + " cannot be written");
  }
  if (!fs::remove(probe, error) || error)
    throw Error(named + " does not let its probe file " + probe.filename().string() + " be removed" +
                (error ? " (" + error.message() + ")" : std::string()));
}

}  // namespace dd
