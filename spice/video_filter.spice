* ============================================================================
* video_filter.spice   differential RC video filter, 1 kHz
* ============================================================================

.subckt video_filter outp outn vop von vss

* Rf positive side, 9 units of 175 kOhm
xrp1  outp  rp1   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp2  rp1   rp2   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp3  rp2   rp3   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp4  rp3   rp4   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp5  rp4   rp5   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp6  rp5   rp6   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp7  rp6   rp7   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp8  rp7   rp8   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrp9  rp8   vop   vss sky130_fd_pr__res_high_po w=0.35 l=175

* Rf negative side
xrn1  outn  rn1   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn2  rn1   rn2   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn3  rn2   rn3   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn4  rn3   rn4   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn5  rn4   rn5   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn6  rn5   rn6   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn7  rn6   rn7   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn8  rn7   rn8   vss sky130_fd_pr__res_high_po w=0.35 l=175
xrn9  rn8   von   vss sky130_fd_pr__res_high_po w=0.35 l=175

* Cf, 50 pF across the outputs
* Two units have the bottom plate (c1) on VON and two on VOP, so that the
* bottom plate's capacitance to the substrate loads both outputs equally and
* the output common mode makes no differential error.
xc1   vop   von   sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc2   vop   von   sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc3   von   vop   sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xc4   von   vop   sky130_fd_pr__cap_mim_m3_1 w=79 l=79

.ends video_filter
