#pragma once

#include <map>
#include <string>
#include <tuple>

namespace lupgen {

struct LayerKey {
  int layer = 0;
  int datatype = 0;

  bool operator<(const LayerKey& other) const {
    return std::tie(layer, datatype) < std::tie(other.layer, other.datatype);
  }
  bool operator==(const LayerKey& other) const {
    return layer == other.layer && datatype == other.datatype;
  }
  bool operator!=(const LayerKey& other) const { return !(*this == other); }
};

// Layer names of the kit's .lyp, such as Metal1.drawing -> 8/0.
class LayerTable {
 public:
  static LayerTable load(const std::string& path);

  bool has(const std::string& name) const { return keys.count(name) != 0; }
  LayerKey get(const std::string& name) const;   // throws naming the name and file
  std::string name_of(const LayerKey& key) const;  // "" when the table has no such layer
  const std::string& file() const { return path; }

  void add(const std::string& name, LayerKey key);

 private:
  std::string path;
  std::map<std::string, LayerKey> keys;
  std::map<LayerKey, std::string> names;
};

}  // namespace lupgen
