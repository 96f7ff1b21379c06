// SKY130 drawing layers as GDS layer/datatype pairs (checked against the kit's sky130A.lyp
// and Magic's GDS section; see shared recipes).  Every writer takes its numbers from here.
#pragma once
#include <string>

namespace rudet::tech {

enum class Layer : int {
  nwell, diff, tap, poly, licon, li1, mcon, met1, via, met2, via2, met3, nsdm, psdm, npc,
  prBoundary, pwell, count
};
constexpr int layer_count = static_cast<int>(Layer::count);

struct LayerInfo {
  const char* name;      // kit name (li1, met1, ...)
  int gds_layer;
  int gds_datatype;      // drawing purpose
  int gds_pin_datatype;  // pin purpose (-1 if the layer carries no pins)
  int gds_text_datatype; // label purpose
  int gds_text_layer;    // label layer (differs only for pwell: the kit's SUBTXT is 64/59)
  bool is_cut;           // licon, mcon, via, via2
};
// pwell exists only as a pin (the kit's 122/16 SUBPIN): the body pin VNB of a row cell.

const LayerInfo& info(Layer l);
Layer layer_by_name(const std::string& name);  // throws on unknown

// For a cut layer: the conductor below and above it.
Layer cut_bottom(Layer cut);
Layer cut_top(Layer cut);

}  // namespace rudet::tech
