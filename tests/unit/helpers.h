#pragma once

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "common/error.h"
#include "report/pending.h"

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

// A gap past its aim is a listed miss: signoff/pending must hold the row `key` whose reason gives the
// gap as "%+.1f %", and a row for a gap within its aim is stale and fails.
inline void expect_listed_miss(const std::vector<report::PendingRow>& pending, const std::string& key, double gap,
                               double aim, const std::string& where) {
  char figure[32];
  std::snprintf(figure, sizeof figure, "%+.1f %%", 100 * gap);
  const report::PendingRow* row = nullptr;
  for (const auto& candidate : pending)
    if (candidate.key == key) row = &candidate;
  if (std::fabs(gap) > aim) {
    EXPECT_TRUE(row) << where << ": a gap of " << figure << " is not listed as " << key;
    if (row) {
      EXPECT_TRUE(contains(row->reason, figure)) << key << " does not give the gap " << figure;
    }
  } else {
    EXPECT_FALSE(row) << key << " stands in signoff/pending, but the gap is " << figure;
  }
}

}  // namespace dd::test
