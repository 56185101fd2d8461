#pragma once

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <functional>
#include <string>

#include "common/error.h"

namespace dd::test {

// Message of the dd::Error that an action throws; a test failure when it throws none
inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const dd::Error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no dd::Error was thrown";
  return {};
}

// What a shell command prints on both streams; `status` is its exit status, or -1 when it did not exit
inline std::string run_command(const std::string& command, int* status) {
  std::string output;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) {
    *status = -1;
    return "cannot start " + command;
  }
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) output.append(buffer, count);
  int code = pclose(pipe);
  *status = WIFEXITED(code) ? WEXITSTATUS(code) : -1;
  return output;
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace dd::test
