#include "devices.hpp"

#include <boost/json.hpp>
#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace lupgen {

namespace json = boost::json;

namespace {

[[noreturn]] void bad(const std::string& path, const std::string& text) {
  throw Error(path + ": " + text);
}

const json::value& member(const std::string& path, const json::object& object, const char* key,
                          const std::string& context) {
  const json::value* found = object.if_contains(key);
  if (!found) bad(path, context + " has no " + key);
  return *found;
}

Length integer(const std::string& path, const json::value& value, const std::string& context) {
  if (value.is_int64()) return value.get_int64();
  if (value.is_uint64()) return static_cast<Length>(value.get_uint64());
  if (value.is_double() && std::floor(value.get_double()) == value.get_double()) {
    return static_cast<Length>(value.get_double());
  }
  bad(path, context + " holds a value that is not a whole number of nm");
}

LayerPolygons layer_polygons(const std::string& path, const json::value& value,
                             const std::string& context) {
  if (!value.is_object()) bad(path, context + " is not an object");
  const auto& object = value.as_object();
  const auto& layer = member(path, object, "layer", context);
  if (!layer.is_array() || layer.as_array().size() != 2) bad(path, context + " layer is not [L, D]");
  LayerPolygons result;
  result.layer.layer = static_cast<int>(integer(path, layer.as_array()[0], context));
  result.layer.datatype = static_cast<int>(integer(path, layer.as_array()[1], context));
  const auto& polygons = member(path, object, "polygons", context);
  if (!polygons.is_array()) bad(path, context + " polygons is not a list");
  for (const auto& polygon : polygons.as_array()) {
    if (!polygon.is_array() || polygon.as_array().size() < 8 || polygon.as_array().size() % 2) {
      bad(path, context + " has a polygon that is not a list of x, y pairs");
    }
    std::vector<Point> points;
    const auto& numbers = polygon.as_array();
    for (size_t i = 0; i < numbers.size(); i += 2) {
      points.push_back(Point{integer(path, numbers[i], context), integer(path, numbers[i + 1], context)});
    }
    for (size_t i = 0; i < points.size(); ++i) {
      const Point& a = points[i];
      const Point& b = points[(i + 1) % points.size()];
      if (a.x != b.x && a.y != b.y) bad(path, context + " has a polygon that is not Manhattan");
    }
    result.polygons.push_back(points);
  }
  return result;
}

}  // namespace

const DeviceData* DeviceSet::find(const std::string& name) const {
  for (const auto& device : devices) {
    if (device.name == name) return &device;
  }
  return nullptr;
}

DeviceSet load_devices(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot read the device JSON");
  std::stringstream buffer;
  buffer << input.rdbuf();
  json::value document;
  try {
    document = json::parse(buffer.str());
  } catch (const std::exception& error) {
    bad(path, std::string("not valid JSON: ") + error.what());
  }
  if (!document.is_object()) bad(path, "not a device JSON object");
  const auto& top = document.as_object();

  const auto& dbu = member(path, top, "dbu_um", "the file");
  if (!dbu.is_number() || std::fabs(dbu.to_number<double>() - 0.001) > 1e-12) {
    bad(path, "dbu_um must be 0.001");
  }

  DeviceSet set;
  set.file = path;
  const auto& list = member(path, top, "devices", "the file");
  if (!list.is_array()) bad(path, "devices is not a list");
  for (const auto& entry : list.as_array()) {
    if (!entry.is_object()) bad(path, "a device is not an object");
    const auto& object = entry.as_object();
    DeviceData device;
    const auto& name = member(path, object, "name", "a device");
    if (!name.is_string()) bad(path, "a device name is not text");
    device.name = std::string(name.get_string());
    const std::string context = "device " + device.name;
    const auto& pcell = member(path, object, "pcell", context);
    const auto& cell = member(path, object, "gds_cell", context);
    if (!pcell.is_string() || !cell.is_string()) bad(path, context + ": pcell and gds_cell must be text");
    device.pcell = std::string(pcell.get_string());
    device.gds_cell = std::string(cell.get_string());

    const auto& params = member(path, object, "params", context);
    if (!params.is_object()) bad(path, context + ": params is not an object");
    for (const auto& param : params.as_object()) {
      if (!param.value().is_string()) bad(path, context + ": parameter values must be text");
      device.params[std::string(param.key())] = std::string(param.value().get_string());
    }

    const auto& bbox = member(path, object, "bbox", context);
    if (!bbox.is_array() || bbox.as_array().size() != 4) bad(path, context + ": bbox is not [x1, y1, x2, y2]");
    for (int i = 0; i < 4; ++i) device.bbox[i] = integer(path, bbox.as_array()[i], context);

    const auto& terminals = member(path, object, "terminals", context);
    if (!terminals.is_object()) bad(path, context + ": terminals is not an object");
    for (const auto& terminal : terminals.as_object()) {
      const std::string term(terminal.key());
      if (!terminal.value().is_array()) bad(path, context + ": terminal " + term + " is not a list");
      for (const auto& part : terminal.value().as_array()) {
        device.terminals[term].push_back(layer_polygons(path, part, context + " terminal " + term));
      }
    }

    const auto& shapes = member(path, object, "shapes", context);
    if (!shapes.is_array()) bad(path, context + ": shapes is not a list");
    for (const auto& shape : shapes.as_array()) {
      device.shapes.push_back(layer_polygons(path, shape, context + " shapes"));
    }
    if (const json::value* tie = object.if_contains("tie")) {
      if (!tie->is_object()) bad(path, context + ": tie is not an object");
      const auto& boxes = tie->as_object();
      for (const auto& [key, target] : {std::make_pair("outer", device.tie_outer), std::make_pair("inner", device.tie_inner)}) {
        const auto& box = member(path, boxes, key, context + " tie");
        if (!box.is_array() || box.as_array().size() != 4) bad(path, context + ": tie " + key + " is not [x1, y1, x2, y2]");
        for (int i = 0; i < 4; ++i) target[i] = integer(path, box.as_array()[i], context);
      }
      const Length* o = device.tie_outer;
      const Length* n = device.tie_inner;
      if (!(o[0] < n[0] && n[0] < n[2] && n[2] < o[2] && o[1] < n[1] && n[1] < n[3] && n[3] < o[3])) {
        bad(path, context + ": tie inner box is not inside its outer box");
      }
      device.has_tie = true;
    }
    if (set.find(device.name)) bad(path, "device " + device.name + " appears twice");
    set.devices.push_back(std::move(device));
  }
  return set;
}

}  // namespace lupgen
