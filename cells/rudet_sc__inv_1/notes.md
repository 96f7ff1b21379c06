**Row-cell inverter** on the kit's unithd site (2.72 um), n 0.56 / p 0.91. Its rails, wells and
implants abut sky130_fd_sc_hd cells. It has VPB/VNB body pins and no taps: the kit's tap cells
provide them.
