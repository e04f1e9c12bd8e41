#pragma once

#include <map>
#include <string>
#include <vector>

#include "units.hpp"

namespace lupgen {

// Rule values of the kit's DRC JSON (object "drc_rules"), lengths in um. The kit's DRC JSON
// lacks a few keys lupgen needs (Mn_c1); those may come from a second file, the PyCell
// technology JSON (object "techParams"), which repeats the DRC values.
class Rules {
 public:
  static Rules load(const std::string& path, const std::string& fallback = "");
  static const std::vector<std::string>& used_keys();

  double value(const std::string& key) const;
  Length length(const std::string& key) const;  // nm
  Area area(const std::string& key) const;      // nm^2
  int count(const std::string& key) const;
  Length grid() const { return length("grid"); }

  void set(const std::string& key, double value);
  const std::string& file() const { return path; }

 private:
  std::string path;
  std::map<std::string, double> values;
};

}  // namespace lupgen
