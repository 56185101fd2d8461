#pragma once

#include <filesystem>
#include <string>

namespace dd {

// Whole file as text (binary-safe); a missing or unreadable file throws dd::Error naming it.
std::string read_text(const std::filesystem::path& path);

}  // namespace dd
