// Gate-matrix slice builder.  A cell is described as transistors, the order they sit in along
// the n row and the p row (chains of devices sharing diffusion), and its pins; the builder
// draws the devices on a column grid, the contacts, the slice frame, and routes every net with
// the grid router.  Used by every DETFF slice; the inverter is drawn by hand (inv.cpp).
//
// Column grid (pitch = the router's x pitch, 0.46 um): chains alternate source/drain columns
// and gate columns.  A gate column whose n and p gates carry the same net gets one poly line
// through the channel and a two-cut poly contact in the middle of the channel; otherwise each
// gate gets a single-cut contact next to its own row (the channel has room for one cut at each
// of the two levels only).  Rows of the routing grid are 1/8 of the slice pitch.
#pragma once
#include <string>
#include <vector>
#include "cells/slice.hpp"

namespace rudet::cells {

struct Mos {
  std::string name;
  bool pmos = false;
  Coord w = 0;
  std::string d, g, s;
};

struct Chain {
  bool pmos = false;
  int col = 0;                       // column of its first source/drain
  std::vector<std::string> devices;  // left to right; consecutive devices share a source/drain net
};

struct PinSpec {
  std::string net;
  bool left = true;   // left edge (inputs) or right edge (outputs)
  int row = 4;        // routing-grid row of the met2 stub
  std::string direction = "INPUT";
};

struct MatrixSpec {
  std::vector<Mos> devices;
  std::vector<Chain> chains;
  std::vector<PinSpec> pins;
};

constexpr int kGridRows = 9;  // rows 0..8: rails on 0 and 8
Coord grid_pitch_y();
void build_matrix(Cell& c, const tech::Rules& r, const MatrixSpec& spec);

}  // namespace rudet::cells
