#pragma once

#include <filesystem>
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

}  // namespace dd
