CONFIG := signoff/outskew.toml
CORNER ?= tt

.PHONY: datasheet encoder-netlist gds noise plots png power-blocks ramp sim test validate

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

# DATASHEET
# Figures that only the datasheet quotes, at tt, outside the sign-off configuration. RUN names the run
# folder that the tables and plots are read from; the plots need matplotlib (python3 -m pip install matplotlib).
RUN ?= build/signoff/outskew
SHEET_CONFIG := bench/datasheet.toml

power-blocks:
	signoff sim $(SHEET_CONFIG) power_blocks --corner tt --out build/power_blocks

noise:
	signoff sim $(SHEET_CONFIG) noise --corner tt --out build/noise

datasheet:
	python3 doc/datasheet_tables.py --run $(RUN)

plots:
	python3 doc/plots.py ramp $(RUN)
	python3 doc/plots.py trim $(RUN)
	python3 doc/plots.py linearity $(RUN)

validate:
	signoff validate $(CONFIG)
	signoff validate signoff/outskew_slice.toml
	signoff validate signoff/outskew_bias.toml

test:
	bash .ci/run
