KITS := sky130 sg13g2
CELLS_sky130 := delay_cell tap_buffer level_converter lead_cell guard_ring delay_row interpolator phase_detector tap_mux
CELLS_sg13g2 := delay_cell tap_buffer level_converter lead_cell guard_ring delay_row interpolator phase_detector tap_mux

MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS_sky130 := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYERS_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# SG13G2: Magic's GDS leaves an rhigh's nSD and EXTBlock out, so they are added after it
AFTER_sg13g2 = $(PYTHON_EXE) lib/rhigh_implants.py

LIBRARY := lib/dorlay.tcl lib/build.tcl $(filter-out lib/dorlay.tcl lib/build.tcl,$(wildcard lib/*.tcl))
JOBS ?= $(shell nproc)

GDS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/gds/$(cell).gds))
PNG := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/png/$(cell).png))

.PHONY: all layouts pictures models rtl check test structure signoff clean $(foreach kit,$(KITS),$(addprefix $(kit)-,$(CELLS_$(kit))))

all: layouts pictures models

layouts: $(GDS)

pictures: $(PNG)

# one rule a kit and cell, so a fault's build remakes only its own layout
define cell_rules
build/$(1)/gds/$(2).gds: $(LIBRARY) lib/kit/$(1).tcl lib/rhigh_implants.py
	@mkdir -p $$(@D)
	DORLAY_KIT=$(1) DORLAY_CELL=$(2) DORLAY_GDS=$$@ magic -dnull -noconsole -rcfile $(MAGICRC_$(1)) lib/build.tcl </dev/null >build/$(1)/$(2).magic.log 2>&1 || { tail -n 20 build/$(1)/$(2).magic.log; exit 1; }
	@test -s $$@
	$(if $(AFTER_$(1)),@test -n "$(PYTHON_EXE)" || { echo "$$@: PYTHON_EXE must name a Python with the klayout module"; rm -f $$@; exit 1; })
	$(if $(AFTER_$(1)),$(AFTER_$(1)) $$@ || { rm -f $$@; exit 1; })

build/$(1)/png/$(2).png: build/$(1)/gds/$(2).gds doc/render.py
	@mkdir -p $$(@D)
	klayout -zz -r doc/render.py -rd gds=$$< -rd png=$$@ -rd layers=$(LAYERS_$(1))

$(1)-$(2): build/$(1)/gds/$(2).gds
endef
$(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),$(eval $(call cell_rules,$(kit),$(cell)))))

check: test structure rtl signoff

# the layout structure check on every cell that holds a row or a ringed sub-block
STRUCTURE_CELLS := delay_row interpolator phase_detector tap_mux

structure: layouts
	@test -n "$(PYTHON_EXE)" || { echo "structure: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	status=0; \
	for kit in $(KITS); do for cell in $(STRUCTURE_CELLS); do \
		$(PYTHON_EXE) checks/structure.py build/$$kit/gds/$$cell.gds $$cell $$kit || status=1; \
	done; done; \
	exit $$status

test:
	tclsh tests/tcl/all.tcl
	@test -n "$(PYTHON_EXE)" || { echo "test: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@test -n "$(wildcard tests/python/test_*.py)" || { echo "test: no Python tests under tests/python"; exit 1; }
	$(PYTHON_EXE) -m unittest discover -s tests/python

# lock state machine: one verilated model for d_cosim a code width
RTL_WIDTHS := 10 8
MODELS := $(foreach n,$(RTL_WIDTHS),build/cosim/model_n$(n)/lock_fsm.so)

models: $(MODELS)

# vlnggen writes into the current folder and names the library after the source; the
# -- keeps ngspice from taking verilator's -G for an option of its own, and its exit
# status says nothing, so the library itself is tested
build/cosim/model_n%/lock_fsm.so: rtl/lock_fsm.v
	@rm -rf $(@D)
	@mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen -- -GN=$* $(CURDIR)/rtl/lock_fsm.v >build.log 2>&1 || { tail -n 20 build.log; exit 1; }
	@test -s $@ || { tail -n 20 $(@D)/build.log; echo "$@ was not built"; exit 1; }

# icarus benches and sweep, then the d_cosim comparison with its planted difference; a
# failing case passes only as a miss:rtl row of signoff/pending
rtl: models
	@mkdir -p build/rtl build/cosim
	tests/rtl/run.sh >build/rtl/results.txt 2>&1; echo "exit $$?" >>build/rtl/results.txt; cat build/rtl/results.txt
	tests/cosim/run.sh >build/cosim/results.txt 2>&1; echo "exit $$?" >>build/cosim/results.txt; cat build/cosim/results.txt
	python3 checks/misses.py signoff/pending rtl build/rtl/results.txt build/cosim/results.txt

# both configurations side by side, each offered every core, so that neither's last long
# runs leave cores idle; their outputs are printed one after the other once both end, and
# then the cell and tap buffer sigmas fitted to each row's 40 samples
signoff: layouts
	@mkdir -p build
	@rm -f $(foreach kit,$(KITS),build/signoff_$(kit).txt build/signoff_$(kit).status)
	for kit in $(KITS); do \
		{ signoff run -j $(JOBS) signoff/dorlay_$$kit.toml >build/signoff_$$kit.txt 2>&1; echo $$? >build/signoff_$$kit.status; } & \
	done; \
	wait; \
	status=0; \
	for kit in $(KITS); do \
		cat build/signoff_$$kit.txt; \
		test "$$(cat build/signoff_$$kit.status 2>/dev/null)" = 0 || { echo "signoff: $$kit did not pass"; status=1; }; \
	done; \
	for kit in $(KITS); do \
		echo "tap fit, $$kit:"; \
		tclsh analysis/tap_fit.tcl build/signoff/dorlay_$$kit || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
