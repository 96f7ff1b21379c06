#pragma once
#include "cells/matrix.hpp"
namespace rudet::cells {
// The five static DETFFs of the 130 nm paper and the timing monitor, as slices.
MatrixSpec detff_hossain_spec();
MatrixSpec detff_blair_spec();
MatrixSpec detff_khan_spec();
MatrixSpec detff_pedram_spec();
MatrixSpec detff_proposed_spec();
MatrixSpec detff_monitor_spec();
}
