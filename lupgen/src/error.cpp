#include "error.hpp"

namespace lupgen {

namespace {

std::string joined(const std::vector<std::string>& messages) {
  std::string text;
  for (const auto& message : messages) {
    if (!text.empty()) text += "\n";
    text += message;
  }
  return text;
}

}  // namespace

std::string Origin::where() const {
  if (file.empty()) return "";
  if (line <= 0) return file + ": ";
  return file + ":" + std::to_string(line) + ": ";
}

Error::Error(const std::string& message) : std::runtime_error(message), list{message} {}

Error::Error(const Origin& origin, const std::string& text)
    : std::runtime_error(origin.where() + text), list{origin.where() + text} {}

Error::Error(std::vector<std::string> messages)
    : std::runtime_error(joined(messages)), list(std::move(messages)) {}

}  // namespace lupgen
