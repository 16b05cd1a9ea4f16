* ENCODER INPUT LOADS
* one kit inverter a bit, near a flip-flop's D pin, on its own supply so the power figure stays the converter's
vload vload 0 {vdd}
xload1 d1 0 0 vload vload nc1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vload vload nc2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vload vload nc3 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vload vload nc4 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vload vload nc5 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vload vload nc6 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vload vload nc7 sky130_fd_sc_hd__inv_1
xload8 d8 0 0 vload vload nc8 sky130_fd_sc_hd__inv_1
xload9 d9 0 0 vload vload nc9 sky130_fd_sc_hd__inv_1
xload10 d10 0 0 vload vload nc10 sky130_fd_sc_hd__inv_1
xload11 d11 0 0 vload vload nc11 sky130_fd_sc_hd__inv_1
xload12 d12 0 0 vload vload nc12 sky130_fd_sc_hd__inv_1
xload13 d13 0 0 vload vload nc13 sky130_fd_sc_hd__inv_1
xload14 d14 0 0 vload vload nc14 sky130_fd_sc_hd__inv_1
xload15 d15 0 0 vload vload nc15 sky130_fd_sc_hd__inv_1
