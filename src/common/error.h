#pragma once

#include <stdexcept>
#include <string>

namespace dd {

// Every failure in the flow is one of these, with a message that names the file, deck or point.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace dd
