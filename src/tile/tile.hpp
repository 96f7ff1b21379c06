// The shuttle test tile: its parts are generated from slices by abutment (no hand edits).
// Slices sit in rows of the slice pitch; odd rows are turned (R180) so that the rails are
// shared and the signal flows back right to left.  Between slices only met2 is added: short
// straps from a pin stub to a vertical met2 line in a tap-slice column, and the power straps.
#pragma once
#include <string>
#include <vector>
#include "geom/geom.hpp"
#include "tech/rules.hpp"

namespace rudet::tile {

struct PartEntry {
  std::string name;
  std::string description;
};
// The array's flip-flop options (slice DETFFs with pins D, CLK, Q, named without the
// rudet_sl__detff_ prefix).  The first is the default: the top tile's rudet_tile__array and
// rudet_tile__array_row; every other option o has the parts rudet_tile__array_o (8 x 8) and
// rudet_tile__array_row_o (1 x 8) (docs/tile.md).
const std::vector<std::string>& array_flip_flops();
std::string array_part(const std::string& option);
std::string array_row_part(const std::string& option);
// `rudet parts`: the tile's parts and each option's row.  `rudet parts --array-options`: the
// options' 8 x 8 arrays.  all_parts(): both (what `rudet tile --all` draws).
const std::vector<PartEntry>& tile_parts();
const std::vector<PartEntry>& array_option_parts();
const std::vector<PartEntry>& all_parts();
bool is_part(const std::string& name);

// Builds the named part (and the slices under it) into lib.  Throws for an unknown name.
const geom::Cell& build_part(geom::Library& lib, const tech::Rules& r, const std::string& name);

// Ring oscillator: one nand2 (enable) and this many slice inverters after it.
constexpr int ring_inverters = 40;  // 41 stages: the nand2 and the turns add under 10%
constexpr int chain_inverters = 12;  // the delay chain the stage delay is measured on
constexpr int ring_tap_buffers = 4;   // inverters between the ring and OUT
constexpr int monitor_count = 2;      // detff_monitor cells in the monitor row
constexpr int tap_stages = 16;        // taps of the tapped delay line (data and clock paths)
constexpr int array_rows = 8;         // the addressable DETFF array (rows x columns)
constexpr int array_cols = 8;

}  // namespace rudet::tile
