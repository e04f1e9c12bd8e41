#pragma once

#include <optional>
#include <string>

namespace lupgen {

using Length = long long;  // nm
using Area = long long;    // nm^2

// Exact decimal um to nm; nullopt when the text is not a number.
// Throws when the number has non-zero digits below 1 nm.
std::optional<Length> parse_um(const std::string& text);

Length um_to_nm(double um);
Area um2_to_nm2(double um2);

std::string format_um(Length nm);   // 1440 -> "1.44"
std::string format_um2(Area nm2);   // 144000 -> "0.144"

Length round_up(Length value, Length step);
Length ceil_div(Length value, Length divisor);

}  // namespace lupgen
