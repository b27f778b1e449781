PYTHON ?= python3
MODE ?= rx
CORNER ?= typical
TEMP ?=
SPEED ?= normal

speed_value = $(if $(filter fast,$(SPEED)),1,0)
temp_option = $(if $(TEMP),--temp $(TEMP))

.PHONY: sizing sim p1db switching test signoff layout model datasheet

sizing:
	$(PYTHON) -m trswitch.sizing

# the rf benches are not built yet, so these stop with the missing deck
sim:
	$(PYTHON) -m trswitch.sim benches/$(MODE)_mode.sp --corner $(CORNER) $(temp_option)

p1db:
	$(PYTHON) -m trswitch.sim benches/p1db.sp --param speed=$(speed_value)

switching:
	$(PYTHON) -m trswitch.sim benches/switching.sp --param speed=$(speed_value)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/trswitch.toml

layout model datasheet:
	@echo "make $@: not built yet" >&2; exit 1
