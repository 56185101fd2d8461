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

namespace {

// The whole text written and the file closed, or false
bool write_whole(const fs::path& file, const std::string& text) {
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  return static_cast<bool>(out);
}

}  // namespace

void write_replacing(const fs::path& file, const std::string& text) {
  fs::path fresh = file;
  fresh += ".new-" + std::to_string(getpid());
  if (!write_whole(fresh, text)) {
    std::error_code ignored;
    fs::remove(fresh, ignored);
    throw Error("cannot write " + file.string());
  }
  std::error_code error;
  fs::rename(fresh, file, error);
  if (error) {
    std::error_code ignored;
    fs::remove(fresh, ignored);
    throw Error("cannot move " + fresh.string() + " to " + file.string() + " (" + error.message() + ")");
  }
}

void replace_folder(const fs::path& folder, const std::map<std::string, std::string>& files, const std::string& what) {
  fs::path target = fs::absolute(folder).lexically_normal();
  if (target.filename().empty()) target = target.parent_path();
  std::string named = "the " + what + " " + folder.string();
  std::string suffix = "-" + std::to_string(getpid());
  fs::path fresh = target, aside = target;
  fresh += ".new" + suffix;
  aside += ".old" + suffix;
  std::error_code error, ignored;

  // NEW FOLDER
  fs::create_directories(target.parent_path(), error);
  if (error) throw Error(named + " cannot be written, as its parent folder cannot be created (" + error.message() + ")");
  fs::remove_all(fresh, ignored);
  if (!fs::create_directory(fresh, error) || error)
    throw Error(named + " is left as it was, as " + fresh.string() + " cannot be created" +
                (error ? " (" + error.message() + ")" : std::string()));
  for (const auto& [name, text] : files) {
    if (!write_whole(fresh / name, text)) {
      fs::remove_all(fresh, ignored);
      throw Error(named + " is left as it was, as " + (fresh / name).string() + " cannot be written");
    }
  }

  // SWAP
  bool old = fs::exists(fs::symlink_status(target, ignored));
  if (old) {
    fs::rename(target, aside, error);
    if (error) {
      fs::remove_all(fresh, ignored);
      throw Error(named + " is left as it was, as it cannot be moved aside (" + error.message() + ")");
    }
  }
  fs::rename(fresh, target, error);
  if (error) {
    std::string reason = error.message();
    std::error_code restored;
    if (old) fs::rename(aside, target, restored);
    fs::remove_all(fresh, ignored);
    throw Error(named + " cannot take the new folder's place (" + reason + ")" +
                (old && restored ? ", and the old files stay in " + aside.string() : std::string()));
  }
  if (old) {
    fs::remove_all(aside, error);
    if (error)
      throw Error(named + " holds the new files, but the old folder " + aside.string() + " cannot be removed (" +
                  error.message() + ")");
  }
}

}  // namespace dd
