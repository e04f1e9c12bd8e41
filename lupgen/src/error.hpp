#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace lupgen {

struct Origin {
  std::string file;
  int line = 0;

  std::string where() const;  // "file:line: ", "file: " or ""
  bool empty() const { return file.empty(); }
};

// One or more messages, each already prefixed with its file and line.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& message);
  Error(const Origin& origin, const std::string& text);
  explicit Error(std::vector<std::string> messages);

  const std::vector<std::string>& messages() const { return list; }

 private:
  std::vector<std::string> list;
};

}  // namespace lupgen
