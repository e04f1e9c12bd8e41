#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <ctime>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace lupgen {

namespace {

enum Record : unsigned char {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
  STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, SREF = 0x0A, TEXT = 0x0C, LAYER = 0x0D,
  DATATYPE = 0x0E, XY = 0x10, ENDEL = 0x11, SNAME = 0x12, TEXTTYPE = 0x16, STRING = 0x19,
  STRANS = 0x1A, ANGLE = 0x1C
};

enum DataType : unsigned char { NO_DATA = 0, BITS = 1, INT16 = 2, INT32 = 3, REAL8 = 5, ASCII = 6 };

class Writer {
 public:
  std::string bytes;

  void record(Record type, DataType data, const std::string& payload) {
    const size_t length = payload.size() + 4;
    if (length > 0xFFFF) throw Error("GDS record too long");
    bytes += static_cast<char>((length >> 8) & 0xFF);
    bytes += static_cast<char>(length & 0xFF);
    bytes += static_cast<char>(type);
    bytes += static_cast<char>(data);
    bytes += payload;
  }

  void empty(Record type) { record(type, NO_DATA, ""); }

  void int16(Record type, const std::vector<int>& values) {
    std::string payload;
    for (int v : values) {
      payload += static_cast<char>((v >> 8) & 0xFF);
      payload += static_cast<char>(v & 0xFF);
    }
    record(type, INT16, payload);
  }

  void bits(Record type, unsigned value) {
    std::string payload;
    payload += static_cast<char>((value >> 8) & 0xFF);
    payload += static_cast<char>(value & 0xFF);
    record(type, BITS, payload);
  }

  void points(const std::vector<Point>& list) {
    std::string payload;
    for (const auto& p : list) {
      for (Length v : {p.x, p.y}) {
        const auto u = static_cast<uint32_t>(static_cast<int32_t>(v));
        for (int shift = 24; shift >= 0; shift -= 8) payload += static_cast<char>((u >> shift) & 0xFF);
      }
    }
    record(XY, INT32, payload);
  }

  void reals(Record type, const std::vector<double>& values) {
    std::string payload;
    for (double v : values) {
      auto encoded = encode_real8(v);
      payload.append(reinterpret_cast<const char*>(encoded.data()), encoded.size());
    }
    record(type, REAL8, payload);
  }

  void text(Record type, const std::string& value) {
    std::string payload = value;
    if (payload.size() % 2) payload += '\0';
    record(type, ASCII, payload);
  }

  void date(Record type) {
    std::time_t now = std::time(nullptr);
    std::tm utc{};
    gmtime_r(&now, &utc);
    std::vector<int> stamp = {utc.tm_year + 1900, utc.tm_mon + 1, utc.tm_mday,
                              utc.tm_hour,        utc.tm_min,     utc.tm_sec};
    std::vector<int> both = stamp;
    both.insert(both.end(), stamp.begin(), stamp.end());
    int16(type, both);
  }
};

}  // namespace

std::array<unsigned char, 8> encode_real8(double value) {
  std::array<unsigned char, 8> bytes{};
  if (value == 0 || !std::isfinite(value)) return bytes;
  const bool negative = value < 0;
  double magnitude = std::fabs(value);
  int exponent = 64;
  while (magnitude >= 1.0) {
    magnitude /= 16.0;
    ++exponent;
  }
  while (magnitude < 1.0 / 16.0) {
    magnitude *= 16.0;
    --exponent;
  }
  auto mantissa = static_cast<unsigned long long>(std::llround(std::ldexp(magnitude, 56)));
  if (mantissa >= (1ULL << 56)) {
    mantissa >>= 4;
    ++exponent;
  }
  if (exponent < 0 || exponent > 127) throw Error("value out of the GDS real range");
  bytes[0] = static_cast<unsigned char>((negative ? 0x80 : 0) | exponent);
  for (int i = 1; i < 8; ++i) bytes[i] = static_cast<unsigned char>((mantissa >> (8 * (7 - i))) & 0xFF);
  return bytes;
}

double decode_real8(const unsigned char* bytes) {
  unsigned long long mantissa = 0;
  for (int i = 1; i < 8; ++i) mantissa = (mantissa << 8) | bytes[i];
  const int exponent = (bytes[0] & 0x7F) - 64;
  double value = std::ldexp(static_cast<double>(mantissa), -56) * std::pow(16.0, exponent);
  return (bytes[0] & 0x80) ? -value : value;
}

GdsStructures read_gds_structures(const std::string& path) {
  std::ifstream input(path, std::ios::binary);
  if (!input) throw Error(path + ": cannot read the device GDS");
  std::stringstream buffer;
  buffer << input.rdbuf();
  const std::string data = buffer.str();

  GdsStructures result;
  result.file = path;
  bool units = false;
  bool ended = false;
  size_t structure_start = std::string::npos;
  size_t at = 0;
  while (at < data.size()) {
    if (at + 4 > data.size()) throw Error(path + ": truncated GDS record");
    const auto* head = reinterpret_cast<const unsigned char*>(data.data() + at);
    const size_t length = (static_cast<size_t>(head[0]) << 8) | head[1];
    const unsigned char type = head[2];
    if (length < 4 || length % 2 || at + length > data.size()) throw Error(path + ": bad GDS record length");
    const auto* payload = head + 4;
    if (at == 0 && type != HEADER) throw Error(path + ": not a GDS file");
    if (type == UNITS) {
      if (length != 20) throw Error(path + ": bad UNITS record");
      result.user_unit = decode_real8(payload);
      result.meter_unit = decode_real8(payload + 8);
      units = true;
    } else if (type == BGNSTR) {
      structure_start = at;
    } else if (type == STRNAME && structure_start != std::string::npos) {
      std::string name(reinterpret_cast<const char*>(payload), length - 4);
      while (!name.empty() && name.back() == '\0') name.pop_back();
      result.names.push_back(name);
    } else if (type == ENDSTR) {
      if (structure_start == std::string::npos) throw Error(path + ": ENDSTR without BGNSTR");
      result.records += data.substr(structure_start, at + length - structure_start);
      structure_start = std::string::npos;
    } else if (type == ENDLIB) {
      ended = true;
      break;
    }
    at += length;
  }
  if (!units) throw Error(path + ": no UNITS record");
  if (!ended) throw Error(path + ": no ENDLIB record");
  return result;
}

std::vector<GdsRect> boundary_rects(const Layout& layout) {
  std::map<LayerKey, Region> layers;
  for (const auto& shape : layout.shapes) layers[shape.key].insert(shape.rect);
  std::vector<GdsRect> rects;
  for (const auto& [key, region] : layers) {
    for (const auto& rect : rectangles_of(region)) rects.push_back(GdsRect{key, rect});
  }
  return rects;
}

std::string gds_library(const Layout& layout, const GdsStructures& devices,
                        const std::vector<GdsRect>& rects) {
  const auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
  if (!near(devices.user_unit, 0.001) || !near(devices.meter_unit, 1e-9)) {
    throw Error(devices.file + ": UNITS are not 0.001 um and 1e-9 m per database unit");
  }
  std::set<std::string> names(devices.names.begin(), devices.names.end());
  if (names.count(layout.cell)) throw Error(devices.file + ": already holds a structure " + layout.cell);
  for (const auto& placement : layout.placements) {
    if (!names.count(placement.gds_cell)) {
      throw Error(placement.origin, "device " + placement.device + ": no structure " +
                                        placement.gds_cell + " in " + devices.file);
    }
  }

  Writer out;
  out.int16(HEADER, {600});
  out.date(BGNLIB);
  out.text(LIBNAME, "lupeck");
  out.reals(UNITS, {0.001, 1e-9});
  out.bytes += devices.records;

  out.date(BGNSTR);
  out.text(STRNAME, layout.cell);
  for (const auto& item : rects) {
    const Rect& r = item.rect;
    out.empty(BOUNDARY);
    out.int16(LAYER, {item.key.layer});
    out.int16(DATATYPE, {item.key.datatype});
    out.points({{left(r), bottom(r)}, {right(r), bottom(r)}, {right(r), top(r)}, {left(r), top(r)},
                {left(r), bottom(r)}});
    out.empty(ENDEL);
  }
  for (const auto& label : layout.labels) {
    out.empty(TEXT);
    out.int16(LAYER, {label.key.layer});
    out.int16(TEXTTYPE, {label.key.datatype});
    out.points({label.at});
    out.text(STRING, label.text);
    out.empty(ENDEL);
  }
  for (const auto& placement : layout.placements) {
    out.empty(SREF);
    out.text(SNAME, placement.gds_cell);
    const std::string& orient = placement.transform.orient;
    const bool mirrored = orient == "MX" || orient == "MY";
    const double angle = orient == "R90" ? 90 : orient == "R180" || orient == "MY" ? 180 : orient == "R270" ? 270 : 0;
    if (mirrored || angle != 0) {
      out.bits(STRANS, mirrored ? 0x8000 : 0);
      if (angle != 0) out.reals(ANGLE, {angle});
    }
    out.points({placement.transform.at});
    out.empty(ENDEL);
  }
  out.empty(ENDSTR);
  out.empty(ENDLIB);
  return out.bytes;
}

}  // namespace lupgen
