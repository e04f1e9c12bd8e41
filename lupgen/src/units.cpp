#include "units.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

#include "error.hpp"

namespace lupgen {

std::optional<Length> parse_um(const std::string& text) {
  size_t i = 0;
  bool negative = false;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) {
    negative = text[i] == '-';
    ++i;
  }
  Length whole = 0;
  size_t whole_digits = 0;
  while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
    whole = whole * 10 + (text[i] - '0');
    ++whole_digits;
    ++i;
    if (whole > 1000000000LL) return std::nullopt;
  }
  Length fraction = 0;
  size_t fraction_digits = 0;
  bool finer = false;
  if (i < text.size() && text[i] == '.') {
    ++i;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
      if (fraction_digits < 3) {
        fraction = fraction * 10 + (text[i] - '0');
      } else if (text[i] != '0') {
        finer = true;
      }
      ++fraction_digits;
      ++i;
    }
  }
  if (i != text.size() || whole_digits + fraction_digits == 0) return std::nullopt;
  if (finer) throw Error(text + " has digits below 1 nm, off the grid (grid)");
  for (size_t k = fraction_digits; k < 3; ++k) fraction *= 10;
  Length value = whole * 1000 + fraction;
  return negative ? -value : value;
}

Length um_to_nm(double um) { return static_cast<Length>(std::llround(um * 1000.0)); }

Area um2_to_nm2(double um2) { return static_cast<Area>(std::llround(um2 * 1000000.0)); }

namespace {

std::string format_fixed(long long value, long long scale, int digits) {
  std::string sign = value < 0 ? "-" : "";
  long long magnitude = std::llabs(value);
  std::string text = sign + std::to_string(magnitude / scale);
  long long rest = magnitude % scale;
  if (rest == 0) return text;
  std::string tail = std::to_string(rest);
  tail.insert(0, digits - tail.size(), '0');
  while (!tail.empty() && tail.back() == '0') tail.pop_back();
  return text + "." + tail;
}

}  // namespace

std::string format_um(Length nm) { return format_fixed(nm, 1000, 3); }

std::string format_um2(Area nm2) { return format_fixed(nm2, 1000000, 6); }

Length round_up(Length value, Length step) {
  Length rest = ((value % step) + step) % step;
  return rest == 0 ? value : value + step - rest;
}

Length ceil_div(Length value, Length divisor) {
  return value >= 0 ? (value + divisor - 1) / divisor : -((-value) / divisor);
}

}  // namespace lupgen
