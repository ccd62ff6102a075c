# tetdrift: the user commands and the test command. See README.md.
CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
RES ?= typ
CAP ?= typ
VCM ?= 0.2,0.4,0.6
PYTHON ?= python3

.PHONY: modulator testmode stress-table drift test help

help:
	@echo "make modulator CORNER=tt VDD=1.2 TEMP=27    whole transistor-level modulator, 0.25 FS DC input"
	@echo "make testmode VCM=0.2,0.4,0.6 TEMP=125      test mode at each VTST level: bitstream mean"
	@echo "make test                                   signoff run, pending list; fails on SIGNOFF FAIL"
	@echo "make stress-table, make drift LOG=...       not built yet (third issue)"

modulator:
	@$(PYTHON) scripts/rundeck.py modulator --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --res '$(RES)' --cap '$(CAP)'

testmode:
	@$(PYTHON) scripts/rundeck.py testmode --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --res '$(RES)' --cap '$(CAP)' --vcm '$(VCM)'

stress-table drift:
	@echo "error: 'make $@' is not built yet (it comes with the aging element, see signoff/pending)" >&2; exit 2

# The test command: the project's sign-off. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every
# failure is on signoff/pending, which is printed here.
test:
	@echo "== signoff/pending (open items, each still run and printed by signoff) =="
	@cat signoff/pending
	@echo "== signoff run signoff/tetdrift.toml =="
	signoff run signoff/tetdrift.toml
