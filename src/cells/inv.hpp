#pragma once
#include "cells/slice.hpp"
namespace rudet::cells {
// rudet_sl__inv: the slice inverter (A -> Y), one nmos and one pmos finger.
void build_inv(Cell& c, const tech::Rules& r);
// rudet_sl__tap: rails, well and substrate taps only.
void build_tap(Cell& c, const tech::Rules& r);
}
