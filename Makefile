CONFIG := signoff/outskew.toml
CORNER ?= tt

.PHONY: ramp sim test validate

# converter ramp at one corner, with its codes
ramp:
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	@grep '^codes:' build/signoff/outskew.sim.ramp/spec/ramp/$(CORNER)/post.log

# one bench at one corner: make sim BENCH=trim CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

validate:
	signoff validate $(CONFIG)

test:
	bash .ci/run
