#pragma once

#include <gtest/gtest.h>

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

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace dd::test
