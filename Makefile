# lull-sizer build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/lull.toml
CELLS = lull_midrail
JOBS ?= $(shell nproc)

LAYOUT_SOURCES = $(wildcard layout/*.tcl layout/lib/*.tcl)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: layout guard unit signoff test run ntf sc compare compare-ripple kit crossings mismatch devices startup-cases clean

layout: $(GDS)

# Magic exits 0 after an error in its script, so the log and the outputs are
# checked here instead.
build/gds/%.gds: layout/%.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/mag build/log
	@rm -f $@ build/mag/$*.mag
	@echo "Building layout of $* (log in build/log/$*.layout.log)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
		< /dev/null > build/log/$*.layout.log 2>&1 \
		|| { tail -n 20 build/log/$*.layout.log; exit 1; }
	@if grep -q '^Error parsing' build/log/$*.layout.log; then \
		grep -A 5 '^Error parsing' build/log/$*.layout.log; exit 1; fi
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }
	@test -s build/mag/$*.mag || { echo "layout/$*.tcl wrote no build/mag/$*.mag"; exit 1; }

unit:
	tclsh tests/all.tcl

# the project's own rule: a closed guard ring around the converter
guard: layout
	klayout -b -r checks/guard_ring.py -rd args="build/gds/lull_midrail.gds lull_midrail"

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)

test:
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory guard
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory compare

run: layout
	signoff sim $(CONFIG) midlevel --corner tt_3v3_27c --samples 0 -j $(JOBS)

# loop filter, the short and the pinned record, and their UP and DN sources
ntf:
	tclsh tcl/run.tcl ntf -order 2 -a0 0.5 -a1 0.5 -bits 8192 -cycles 3 -sources 1
	tclsh tcl/run.tcl ntf -order 2 -a0 0.5 -a1 0.5 -sources 1

# converter sizing, and its predictions against the last sign-off run with
# the wiring of the layout that run extracted
SC_OPTIONS = -topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1

# Sizes of the drawn converter, as cells/lull_midrail.spice holds them
DRAWN = -cf 54 -ch 36 -wsa1 420 -wsa2 420 -wsb1 126 -wsb2 126

sc:
	tclsh tcl/run.tcl sc $(SC_OPTIONS)

compare:
	tclsh tcl/run.tcl sc $(SC_OPTIONS) $(DRAWN) -extracted build/signoff/lull/netlists/lull_midrail.spice
	tclsh tcl/run.tcl compare

# predicted ripple against a midlevel run of its own at every corner, the
# command of the planted fault ripple_factor_5
# signoff sim exits non-zero while the efficiency row is open, so its status
# is printed and not used. A run that failed leaves no figure, and compare
# then fails on the missing measurement.
compare-ripple: layout
	@signoff sim $(CONFIG) midlevel --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c \
		--at iload=350u --samples 0 -j $(JOBS) --out build/compare_ripple; \
		echo "signoff sim ended with status $$?"
	tclsh tcl/run.tcl sc $(SC_OPTIONS) $(DRAWN) -extracted build/compare_ripple/netlists/lull_midrail.spice
	tclsh tcl/run.tcl compare -measured build/compare_ripple -figures ripple -at "iload 350u"

# device data of the sizer at the corners of the specification, outside CI
kit:
	tclsh tcl/lull/kit/generate.tcl

# the crossings of the architecture, once outside CI
CROSSINGS = ff_3v0_125c,ss_3v0_m40c_chigh,ss_3v0_125c_chigh,ff_3v6_m40c_clow

crossings: layout
	signoff sim signoff/crossings.toml midlevel startup tracking noload --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/signoff/crossings

# 40 mismatch samples of the sampled rows at tt, once outside CI
mismatch: layout
	signoff sim $(CONFIG) midlevel tracking --corner tt_3v3_27c --samples 40 --seed 7 \
		-j $(JOBS) --out build/signoff/mismatch

# resistance of the MID-side switches at the CI corners, outside CI
devices: layout
	signoff sim signoff/devices.toml switch_ron --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c \
		--samples 0 -j $(JOBS) --out build/devices

# start-up cases of the extracted converter, outside CI
# Every case runs even when one before it fails, and the target fails after
# the last one, so that one hang does not hide the others.
STARTUP_SIM = signoff sim signoff/startup_cases.toml --samples 0 -j $(JOBS)

startup-cases: layout
	@status=0; \
	$(STARTUP_SIM) startup_held --corner ss_3v0_m40c,ff_3v6_m40c --at iload=350u,-350u \
		--out build/startup_cases/startup_held || status=1; \
	$(STARTUP_SIM) startup_slow --corner ss_3v0_m40c --at iload=350u,-350u \
		--out build/startup_cases/startup_slow || status=1; \
	$(STARTUP_SIM) startup_leg_high startup_leg_low --corner ss_3v0_m40c \
		--out build/startup_cases/startup_leg || status=1; \
	$(STARTUP_SIM) startup_dip --corner ss_3v0_m40c --at iload=350u \
		--out build/startup_cases/startup_dip || status=1; \
	exit $$status

clean:
	rm -rf build
