#include "tech/layers.hpp"
#include <stdexcept>

namespace rudet::tech {

static const LayerInfo kLayers[layer_count] = {
    {"nwell", 64, 20, 16, 5, 64, false},  {"diff", 65, 20, 16, 6, 65, false},
    {"tap", 65, 44, -1, -1, 65, false},   {"poly", 66, 20, 16, 5, 66, false},
    {"licon", 66, 44, -1, -1, 66, true},  {"li1", 67, 20, 16, 5, 67, false},
    {"mcon", 67, 44, -1, -1, 67, true},   {"met1", 68, 20, 16, 5, 68, false},
    {"via", 68, 44, -1, -1, 68, true},    {"met2", 69, 20, 16, 5, 69, false},
    {"via2", 69, 44, -1, -1, 69, true},   {"met3", 70, 20, 16, 5, 70, false},
    {"nsdm", 93, 44, -1, -1, 93, false},  {"psdm", 94, 20, -1, -1, 94, false},
    {"npc", 95, 20, -1, -1, 95, false},   {"prBoundary", 235, 4, -1, -1, 235, false},
    {"pwell", 122, 16, 16, 59, 64, false},
};

const LayerInfo& info(Layer l) { return kLayers[static_cast<int>(l)]; }

Layer layer_by_name(const std::string& name) {
  for (int i = 0; i < layer_count; ++i)
    if (name == kLayers[i].name) return static_cast<Layer>(i);
  throw std::runtime_error("unknown layer '" + name + "'");
}

Layer cut_bottom(Layer cut) {
  switch (cut) {
    case Layer::licon: return Layer::diff;  // or tap / poly: the caller looks at all three
    case Layer::mcon: return Layer::li1;
    case Layer::via: return Layer::met1;
    case Layer::via2: return Layer::met2;
    default: throw std::logic_error("not a cut layer");
  }
}
Layer cut_top(Layer cut) {
  switch (cut) {
    case Layer::licon: return Layer::li1;
    case Layer::mcon: return Layer::met1;
    case Layer::via: return Layer::met2;
    case Layer::via2: return Layer::met3;
    default: throw std::logic_error("not a cut layer");
  }
}

}  // namespace rudet::tech
