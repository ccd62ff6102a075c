# tetdrift: the user commands and the test command. See README.md.
CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
RES ?= typ
CAP ?= typ
VCM ?= 0.2,0.4,0.6
PYTHON ?= python3

.PHONY: modulator testmode stress-table drift test help layout decimator

help:
	@echo "make modulator CORNER=tt VDD=1.2 TEMP=27    whole transistor-level modulator, 0.25 FS DC input"
	@echo "make testmode VCM=0.2,0.4,0.6 TEMP=125      test mode at each VTST level: bitstream mean"
	@echo "make decimator                              sinc3 bench (rtl/tb_sinc3.sv, Icarus): failures, cases, full-scale words"
	@echo "make test                                   signoff run, pending list; fails on SIGNOFF FAIL"
	@echo "make stress-table                           aging/stress_table.csv: K per input device and offset drift, tt, 1.08-1.32 V, 0-125 C"
	@echo "make drift LOG=examples/field.csv           offset at each log entry and at ten years (tetdrift/)"

modulator:
	@$(PYTHON) scripts/rundeck.py modulator --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --res '$(RES)' --cap '$(CAP)'

testmode:
	@$(PYTHON) scripts/rundeck.py testmode --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --res '$(RES)' --cap '$(CAP)' --vcm '$(VCM)'

decimator:
	@$(PYTHON) benches/decimator.py

# The drift tool's rate table: aging/stress_table.csv (committed) from the first integrator with the
# aging element (aging/bti.va, compiled by OpenVAF into build/aging/) at tt over 1.08-1.32 V and
# 0-125 C; needs build/extracted/ota1.merged.spice (make layout); two ngspice runs at a time.
stress-table:
	@$(PYTHON) aging/stress_table.py

# The drift tool (tetdrift/, Python): LOG is a field log (see examples/field.csv), TABLE the stress
# table that make stress-table writes.
TABLE ?= aging/stress_table.csv
drift:
	@test -n '$(LOG)' || { echo "error: give the field log: make drift LOG=examples/field.csv" >&2; exit 2; }
	@$(PYTHON) -m tetdrift '$(LOG)' --table '$(TABLE)'

# The test command: the project's sign-off. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every
# failure is on signoff/pending, which is printed here. The drawn blocks' own configurations run
# first (drc, lvs, pex on each block alone), then the whole specification on their extraction.
test: layout
	@echo "== signoff/pending (open items, each still run and printed by signoff) =="
	@cat signoff/pending
	@echo "== signoff run signoff/caps1.toml =="
	signoff run signoff/caps1.toml
	@echo "== signoff run signoff/cmfb1.toml =="
	signoff run signoff/cmfb1.toml
	@echo "== signoff run signoff/ota1.toml =="
	signoff run signoff/ota1.toml
	@echo "== signoff run signoff/sw1.toml =="
	signoff run signoff/sw1.toml
	@echo "== signoff run signoff/sw2.toml =="
	signoff run signoff/sw2.toml
	@echo "== signoff run signoff/caps2.toml =="
	signoff run signoff/caps2.toml
	@echo "== signoff run signoff/cmfb2.toml =="
	signoff run signoff/cmfb2.toml
	@echo "== signoff run signoff/ota2.toml =="
	signoff run signoff/ota2.toml
	@echo "== signoff run signoff/cmp.toml =="
	signoff run signoff/cmp.toml
	@echo "== signoff run signoff/bias.toml =="
	signoff run signoff/bias.toml
	@echo "== signoff run signoff/tetdrift.toml =="
	signoff run signoff/tetdrift.toml

# Layout of the drawn cells (the kit's PCells): the first integrator's (layout/integ1.py), the
# integrators' switch networks (layout/switches.py), the second integrator's (layout/integ2.py),
# the comparator and the bias cell (layout/cmpbias.py); GDS under build/layout/, never committed;
# signoff/<cell>.toml checks each of them. The netlists for simulation of ota1, sw1, sw2, ota2, cmp
# and bias: Magic's extraction (signoff extract) with each device's fingers merged into one
# multi-finger device (scripts/merge_fingers.py; ota1's 300 fingers become 28 devices, sw1's 230
# become 38, ota2's 71 become 23), so that their mismatch draws follow the schematic's devices.
layout:
	@mkdir -p build/layout
	@for c in caps1 cmfb1 ota1; do \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integ1.py \
	    -rd cell=$$c -rd out=build/layout/$$c.gds || exit 1; done
	@for c in sw1 sw2; do \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/switches.py \
	    -rd cell=$$c -rd out=build/layout/$$c.gds || exit 1; done
	@for c in caps2 cmfb2 ota2; do \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integ2.py \
	    -rd cell=$$c -rd out=build/layout/$$c.gds || exit 1; done
	@for c in cmp bias; do \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cmpbias.py \
	    -rd cell=$$c -rd out=build/layout/$$c.gds || exit 1; done
	@for c in ota1 sw1 sw2 ota2 cmp bias; do \
	  signoff extract signoff/$$c.toml $$c || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$c.spice ip/$$c.spice \
	    build/extracted/$$c.merged.spice || exit 1; done
