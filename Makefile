CONFIG := signoff/outskew.toml
CORNER ?= tt

.PHONY: encoder-netlist gds png ramp sim test validate

PYTHON_EXE ?= python3

# slice and bias layouts, drawn with klayout.db
gds:
	$(PYTHON_EXE) layout/outskew_slice.py
	$(PYTHON_EXE) layout/outskew_bias.py

# doc/slice-layout.png and doc/bias-layout.png from the drawn blocks
png: gds
	klayout -zz -r layout/layout_png.py

# routed encoder as kit cells for the power bench, written by OpenROAD at the end of the flow
encoder-netlist:
	bash flow/run.sh
	cp build/flow/results/sky130hd/outskew_encoder/base/6_final.cdl netlist/outskew_encoder_cells.spice

# converter ramp at one corner, with its codes
ramp: gds
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	@grep '^codes:' build/signoff/outskew.sim.ramp/spec/ramp/$(CORNER)/post.log

# one bench at one corner: make sim BENCH=trim CORNER=slow_cold
sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

validate:
	signoff validate $(CONFIG)
	signoff validate signoff/outskew_slice.toml

test:
	bash .ci/run
