PYTHON ?= python3
MODE ?= rx
CORNER ?= typical
TEMP ?=
SPEED ?= normal

speed_value = $(if $(filter fast,$(SPEED)),1,0)
temp_option = $(if $(TEMP),--temp $(TEMP))

.PHONY: sizing breakdown sim p1db switching crossings test signoff layout logic flow netlist model datasheet

sizing:
	$(PYTHON) -m trswitch.sizing

breakdown:
	$(PYTHON) -m trswitch.breakdown

sim_benches = $(if $(filter rx,$(MODE)),sparams noise,sparams)

sim:
	@for bench in $(sim_benches); do \
	    $(PYTHON) -m trswitch.sim $$bench --corner $(CORNER) $(temp_option) --param speed=$(speed_value) \
	        --folder build/sim/$$bench-$(CORNER) || exit 1; \
	done

p1db switching:
	$(PYTHON) -m trswitch.sim $@ --param speed=$(speed_value) --folder build/sim/$@-$(SPEED)

crossings:
	$(PYTHON) -m trswitch.crossings

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/trswitch.toml

layout:
	$(PYTHON) layout/arms.py

logic:
	$(PYTHON) -m trswitch.logic

flow:
	$(PYTHON) -m trswitch.flow

# renews the committed spice/trsw_ctrl.sp from the flow
netlist:
	$(PYTHON) -m trswitch.flow --write-netlist

model:
	@test -f build/merged/trsw_arm_tx.spice -a -f build/merged/trsw_arm_rx.spice -a -f build/merged/trsw_arm_sh.spice \
	    || $(MAKE) layout
	$(PYTHON) -m trswitch.model.sweeps

# the sweep needs the extracted arms, and the tables need a finished sign-off run and make model
datasheet:
	@test -f build/merged/trsw_arm_tx.spice -a -f build/merged/trsw_arm_rx.spice -a -f build/merged/trsw_arm_sh.spice \
	    || $(MAKE) layout
	@test -f build/signoff/trswitch/spec/values.csv || signoff run signoff/trswitch.toml
	$(PYTHON) -m trswitch.datasheet
