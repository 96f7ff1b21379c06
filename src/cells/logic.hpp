// Small logic slices the test tile needs, as gate-matrix descriptions.
#pragma once
#include "cells/matrix.hpp"
namespace rudet::cells {
// rudet_sl__nand2: Y = !(A & B).  A (the enable) enters on row 2, B on the data track (row 4),
// so a chain of slices can run through B while A is brought in from below.
MatrixSpec nand2_spec();
}
