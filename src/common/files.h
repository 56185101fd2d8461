#pragma once

#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <string>

namespace dd {

// Whole file as text (binary-safe); a missing or unreadable file throws dd::Error naming it.
std::string read_text(const std::filesystem::path& path);

// A JSON file; a missing, unreadable or garbled file throws dd::Error naming it.
nlohmann::json read_json(const std::filesystem::path& path);

// Creates the folder and writes and removes a probe file in it. Any failure throws dd::Error
// naming the folder as `what`, so a flow stops before its first run rather than after its last.
void require_writable_folder(const std::filesystem::path& folder, const std::string& what);

// Writes the text to a new file beside `file` and renames it over `file`, so a failed write leaves
// the old file whole. Throws dd::Error naming the file.
void write_replacing(const std::filesystem::path& file, const std::string& text);

// Writes `files` (name and text) into a new folder beside `folder` and renames that folder into its
// place. The old folder is moved aside first and removed last, and any failure before the new
// folder is in place removes the new folder and moves the old one back. Throws dd::Error naming
// the folder as `what`.
void replace_folder(const std::filesystem::path& folder, const std::map<std::string, std::string>& files,
                    const std::string& what);

}  // namespace dd
