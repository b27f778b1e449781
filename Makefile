PYTHON ?= python3
MODE ?= rx
CORNER ?= typical
TEMP ?=
SPEED ?= normal
SCHEMATIC ?=

speed_value = $(if $(filter fast,$(SPEED)),1,0)
temp_option = $(if $(TEMP),--temp $(TEMP))
arms_option = $(if $(SCHEMATIC),--schematic)
arms_needed = $(if $(SCHEMATIC),,arms)

.PHONY: sizing breakdown sim p1db switching vddl_loss crossings test signoff layout arms logic flow netlist view model datasheet

sizing:
	$(PYTHON) -m trswitch.sizing

breakdown:
	$(PYTHON) -m trswitch.breakdown

sim_benches = $(if $(filter rx,$(MODE)),sparams noise,sparams)

# the extracted arms unless SCHEMATIC=1, as in the sign-off run
sim: $(arms_needed)
	@for bench in $(sim_benches); do \
	    $(PYTHON) -m trswitch.sim $$bench --corner $(CORNER) $(temp_option) --param speed=$(speed_value) \
	        $(arms_option) --folder build/sim/$$bench-$(CORNER) || exit 1; \
	done

p1db switching: $(arms_needed)
	$(PYTHON) -m trswitch.sim $@ --param speed=$(speed_value) $(arms_option) --folder build/sim/$@-$(SPEED)

# vddl lost and restored in rx mode, at one corner
vddl_loss: $(arms_needed)
	$(PYTHON) -m trswitch.sim benches/vddl_loss.sp --corner $(CORNER) $(temp_option) $(arms_option) --folder build/sim/vddl_loss-$(CORNER)

crossings:
	$(PYTHON) -m trswitch.crossings

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/trswitch.toml

layout:
	$(PYTHON) layout/arms.py

# the extracted arms, drawn first if they are missing
arms:
	@test -f build/merged/trsw_arm_tx.spice -a -f build/merged/trsw_arm_rx.spice -a -f build/merged/trsw_arm_sh.spice \
	    || $(MAKE) layout

logic:
	$(PYTHON) -m trswitch.logic

flow:
	$(PYTHON) -m trswitch.flow

# renews the committed spice/trsw_ctrl.sp from the flow
netlist:
	$(PYTHON) -m trswitch.flow --write-netlist

# renews the committed benches/ctrl_view_delays.sp from the flow's netlist in the macro
view:
	$(PYTHON) -m trswitch.view

model: arms
	$(PYTHON) -m trswitch.model.sweeps

# the sweep needs the extracted arms, and the tables need a finished sign-off run and make model
datasheet: arms
	@test -f build/signoff/trswitch/spec/values.csv || signoff run signoff/trswitch.toml
	$(PYTHON) -m trswitch.datasheet
