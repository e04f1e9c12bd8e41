#include "build.hpp"

#include <unistd.h>

#include <boost/json.hpp>
#include <chrono>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

#include "router.hpp"

namespace lupgen {

void OutputSet::add(const std::string& path, std::string content) {
  if (path.empty()) throw Error("an output file name is empty");
  files.emplace_back(path, std::move(content));
}

void OutputSet::commit() const {
  std::vector<std::string> staged;
  const std::string suffix = ".lupgen-" + std::to_string(getpid());
  auto discard = [&] {
    for (const auto& name : staged) std::remove(name.c_str());
  };
  for (const auto& [path, content] : files) {
    const std::string temporary = path + suffix;
    std::ofstream output(temporary, std::ios::binary | std::ios::trunc);
    if (output) staged.push_back(temporary);
    output.write(content.data(), static_cast<std::streamsize>(content.size()));
    output.close();
    if (!output) {
      discard();
      throw Error(path + ": cannot write");
    }
  }
  for (size_t i = 0; i < files.size(); ++i) {
    if (std::rename(staged[i].c_str(), files[i].first.c_str()) != 0) {
      const std::string reason = std::strerror(errno);
      for (size_t j = i; j < staged.size(); ++j) std::remove(staged[j].c_str());
      throw Error(files[i].first + ": cannot write: " + reason);
    }
  }
}

std::string request_json(const Cell& cell) {
  boost::json::array devices;
  for (const auto& device : cell.devices) {
    boost::json::object params;
    for (const auto& [key, value] : device.params) params[key] = value;
    devices.push_back(boost::json::object{{"name", device.name}, {"pcell", device.pcell}, {"params", params}});
  }
  boost::json::object request{{"cell", cell.name}, {"devices", devices}};
  return boost::json::serialize(request) + "\n";
}

Layout build_layout(const Kit& kit, const Template& row, const Cell& cell, const DeviceSet& devices,
                    StepTimes* times) {
  using Clock = std::chrono::steady_clock;
  auto seconds = [](Clock::time_point from) { return std::chrono::duration<double>(Clock::now() - from).count(); };
  auto start = Clock::now();
  Layout layout = expand(kit, row, cell, devices);
  if (times) times->expand = seconds(start);
  start = Clock::now();
  route_nets(kit, row, cell, layout);
  if (times) times->route = seconds(start);
  start = Clock::now();
  check_layout(kit, row, cell, layout);
  if (times) times->check = seconds(start);
  return layout;
}

std::string shapes_text(const std::vector<GdsRect>& rects) {
  std::ostringstream out;
  for (const auto& item : rects) {
    out << item.key.layer << " " << item.key.datatype << " " << left(item.rect) << " " << bottom(item.rect)
        << " " << right(item.rect) << " " << top(item.rect) << "\n";
  }
  return out.str();
}

}  // namespace lupgen
