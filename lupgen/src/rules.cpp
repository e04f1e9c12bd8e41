#include "rules.hpp"

#include <boost/json.hpp>
#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace lupgen {

const std::vector<std::string>& Rules::used_keys() {
  static const std::vector<std::string> keys = {
      "grid",
      "M1_a", "M1_b", "M1_d", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
      "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d", "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w",
      "Mn_f_cr",
      "TM1_a", "TM1_b",
      "V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c", "V1_c1",
      "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c", "Vn_c1",
      "TV1_a", "TV1_b", "TV1_c", "TV1_d",
      "Cnt_a", "Cnt_b",
      "Act_b", "Gat_b", "pSD_b", "nSDB_b", "EXTB_b", "Sal_b", "Mim_b"};
  return keys;
}

namespace {

std::map<std::string, double> read_table(const std::string& path, const char* object_name) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot read the rule file");
  std::stringstream buffer;
  buffer << input.rdbuf();

  boost::json::value document;
  try {
    document = boost::json::parse(buffer.str());
  } catch (const std::exception& error) {
    throw Error(path + ": not valid JSON: " + error.what());
  }
  const auto* top = document.if_object();
  const auto* table = top ? top->if_contains(object_name) : nullptr;
  if (!table || !table->is_object()) throw Error(path + ": no object " + object_name);

  std::map<std::string, double> values;
  for (const auto& entry : table->as_object()) {
    const auto& item = entry.value();
    std::string key(entry.key());
    if (item.is_double()) {
      values[key] = item.get_double();
    } else if (item.is_int64()) {
      values[key] = static_cast<double>(item.get_int64());
    } else if (item.is_uint64()) {
      values[key] = static_cast<double>(item.get_uint64());
    }
  }
  return values;
}

}  // namespace

Rules Rules::load(const std::string& path, const std::string& fallback) {
  Rules rules;
  rules.path = path;
  rules.values = read_table(path, "drc_rules");
  std::map<std::string, double> extra;
  if (!fallback.empty()) extra = read_table(fallback, "techParams");

  for (const auto& key : used_keys()) {
    if (rules.values.count(key)) continue;
    auto found = extra.find(key);
    if (found == extra.end()) {
      throw Error(path + ": no rule " + key + (fallback.empty() ? "" : " (nor in " + fallback + ")"));
    }
    rules.values[key] = found->second;
  }
  if (rules.length("grid") <= 0) throw Error(path + ": rule grid must be positive");
  return rules;
}

double Rules::value(const std::string& key) const {
  auto found = values.find(key);
  if (found == values.end()) throw Error(path + ": no rule " + key);
  return found->second;
}

Length Rules::length(const std::string& key) const { return um_to_nm(value(key)); }

Area Rules::area(const std::string& key) const { return um2_to_nm2(value(key)); }

int Rules::count(const std::string& key) const { return static_cast<int>(std::lround(value(key))); }

void Rules::set(const std::string& key, double number) { values[key] = number; }


}  // namespace lupgen
