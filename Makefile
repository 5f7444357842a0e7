# dit_twogain_lna

CELLS   := lna_esd lna_clamp lna_stage1 lna_stage2 lna_bias lna_atten lna_gain_drv
MODES   := hg lg
CORNERS := tt slow fast cold
POLARITIES := ps nd

MODE     ?= hg
CORNER   ?= tt
POLARITY ?= ps
TEMP     ?=

PYTHON  := .venv/bin/python
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

# Stop before anything runs when the kit is missing, for every target but clean
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2, for example export PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(XSCHEMRC)),)
$(error PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $(XSCHEMRC) is missing)
endif
endif

# Refuse a temperature outside the models' range of -40 to 125 C
ifneq ($(strip $(TEMP)),)
ifneq ($(shell echo '$(TEMP)' | awk '/^-?[0-9]+(\.[0-9]+)?$$/ && $$1 >= -40 && $$1 <= 125 {print "ok"}'),ok)
$(error TEMP must be a number of degrees C from -40 to 125, the range of the kit's models (got '$(TEMP)'))
endif
endif
NETLISTS := $(CELLS:%=build/netlist/%.spice)
AROUND   := lna_atten lna_gain_drv lna_clamp
SUBCKTS  := $(AROUND:%=build/netlist/sub/%.spice)
RFDIR    := build/signoff/lna.sim.rf/spec/rf

.PHONY: all netlists rtl venv tb pulse mode blocker logic flow model linearity twotone plots datasheet check test crossings layout wiring extract clean

# Everything the sign-off configurations read, so that a bare signoff run finds it
all: netlists venv layout wiring rtl

# Leaf netlists from the schematics, one xschem run at a time
netlists: $(NETLISTS) $(SUBCKTS)

# Netlist into a scratch folder and move it over the old one only when xschem wrote it
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist/new $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f build/netlist/new/$*.spice
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist/new --tcl 'set undo_type memory' $< >/dev/null; \
	  test -s build/netlist/new/$*.spice || { echo "xschem wrote no netlist for $*; the old one is kept" >&2; exit 1; }
	@mv -f build/netlist/new/$*.spice $@

# Subcircuit copies of the blocks around the core, which the core's own testbench includes
build/netlist/sub/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/sub
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@" >&2; rm -f $@; exit 1; }

# Gain controller compiled for Icarus, which the powerup and mode benches run through d_cosim
rtl: build/rtl/lna_gain_ctrl.vvp

build/rtl/lna_gain_ctrl.vvp: rtl/lna_gain_ctrl.sv
	@mkdir -p build/rtl
	@echo "iverilog $<"
	@iverilog -g2012 -o $@ $<

# Python environment for the measurement scripts and tests
venv: .venv/.done

.venv/.done: requirements.txt
	@echo "python environment in .venv"
	@python3 -m venv .venv
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# RF figures of one mode at one corner
tb:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "make tb: MODE must be one of: $(MODES) (got '$(MODE)')" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make tb: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists venv layout wiring
	signoff sim signoff/lna.toml rf --corner $(CORNER) --samples 0 $(if $(TEMP),--at temp=$(TEMP))
	@run=$$(ls -d $(RFDIR)/*/ | head -n 1); out=build/tb/$(MODE)_$(CORNER)$(if $(TEMP),_$(TEMP)C); \
	  rm -rf $$out.new && mkdir -p $$out.new && \
	  grep -E '^($(MODE)_|step_db)' $$run/post.log > $$out.new/figures.txt && cp $$run/lna_$(MODE).s2p $$out.new/ && \
	  rm -rf $$out && mv $$out.new $$out && \
	  echo "$(MODE) at $(CORNER)$(if $(TEMP), $(TEMP) C), from $$run:" && cat $$out/figures.txt && echo "written to $$out"

# ESD pulse into the RF pad
pulse:
	@case " $(POLARITIES) " in *" $(POLARITY) "*) ;; *) echo "make pulse: POLARITY must be one of: $(POLARITIES) (got '$(POLARITY)')" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make pulse: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists layout wiring
	signoff sim signoff/lna.toml pulse_$(POLARITY) --corner $(CORNER) --samples 0 $(if $(TEMP),--at temp=$(TEMP))

# Output dip of each gain change with the controller in the loop, outside CI: every corner,
# or the one given as CORNER, then doc/mode_change.csv
space := $(subst ,, )
comma := ,
MODE_RUN_CORNERS := $(if $(filter command line,$(origin CORNER)),$(CORNER),$(subst $(space),$(comma),$(CORNERS)))

mode:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make mode: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists venv layout wiring rtl
	signoff sim signoff/lna.toml mode --corner $(MODE_RUN_CORNERS) --at scenario=1,2,3 --samples 0 -j 6 --out build/signoff/lna.mode
	$(PYTHON) tools/record_mode.py

# High gain holding LG's largest input for the controller's reaction time (400 ns), outside CI:
# every corner, or the one given as CORNER. One run takes about 25 minutes on one core.
blocker:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make blocker: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists layout wiring
	signoff sim signoff/lna.toml strong --corner $(MODE_RUN_CORNERS) --at vdd=2.625 --at state=6 --at level=-5 --samples 0 -j 4 --out build/signoff/lna.blocker

# Gain controller testbench in Icarus
logic:
	bash rtl/run_logic.sh build/logic

# Gain controller through the OpenROAD flow
flow:
	bash flow/run.sh build/flow

# Tests of the measurement code, then the whole sign-off
test: netlists venv
	$(PYTHON) -m pytest -q tests

# The core's sign-off is short and needs few cores, so it runs beside the amplifier's and its
# log is printed after it
check: test all
	@mkdir -p build
	@signoff run signoff/lna_core.toml > build/lna_core.check.log 2>&1 & core=$$!; \
	  echo "signoff run signoff/lna.toml"; signoff run signoff/lna.toml; amplifier=$$?; \
	  wait $$core; core_status=$$?; \
	  echo "signoff run signoff/lna_core.toml"; cat build/lna_core.check.log; \
	  [ $$amplifier = 0 ] && [ $$core_status = 0 ]

# Every bench at the crossing corners, run outside CI
JOBS ?= 2
crossings: all
	$(PYTHON) tb/crossings/run.py --jobs $(JOBS)

# Drawn core: kit devices from KLayout's PCells, then one Magic script per cell. Each cell is
# redrawn only when its script, the drawing helpers or the devices change, and a failed run puts
# the cell's last good files back.
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES   := lna_stage2 lna_bias lna_stage1 lna_esd
LAYOUTS  := $(LEAVES) lna_core
LVS_OUT  := build/signoff/lna_core.extract.lna_core/cells/lna_core/netgen.out

.PRECIOUS: build/layout/%.gds

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/devices.gds: layout/devices.py
	@mkdir -p build/layout
	@echo "layout devices"
	@rm -f $@.new
	@DEVICES_GDS=$@.new KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/devices.py > build/layout/devices.log 2>&1 \
	  && test -s $@.new || { rm -f $@.new; cat build/layout/devices.log >&2; \
	  echo "make layout: KLayout did not write the devices; the old ones are kept" >&2; exit 1; }
	@mv -f $@.new $@

build/layout/lna_core.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl build/layout/devices.gds
	@echo "layout $*"
	@mkdir -p build/layout/kept && rm -f build/layout/kept/$*.* && touch build/layout/kept/$*.start
	@for file in $*.gds $*.mag; do [ ! -f build/layout/$$file ] || cp -p build/layout/$$file build/layout/kept/; done
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1; \
	  if grep -q "^Error" build/layout/$*.log || [ ! $@ -nt build/layout/kept/$*.start ]; then \
	    grep "^Error" build/layout/$*.log >&2; \
	    for file in $*.gds $*.mag; do rm -f build/layout/$$file; [ ! -f build/layout/kept/$$file ] || cp -p build/layout/kept/$$file build/layout/; done; \
	    echo "make layout: Magic did not write $*; see build/layout/$*.log (the last good $* is kept)" >&2; exit 1; fi

# Magic's netlist of each drawn leaf with RF nets or cascode bases on npn13G2, then those nets
# split at their drawn wiring (layout/wiring.py). The leaves' extracted keys in signoff/lna.toml read the result,
# and signoff extract checks that it still matches the schematic.
WIRED := lna_esd lna_stage1 lna_stage2 lna_bias

wiring: $(WIRED:%=build/wiring/%.spice)

build/wiring/%.spice: build/layout/%.gds build/netlist/%.spice layout/wiring.py
	@mkdir -p build/wiring build/magic
	signoff extract signoff/lna.toml $* -D esd_wiring= -D stage1_wiring= -D stage2_wiring= -D bias_wiring= --to build/magic
	@rm -f $@.new $@.kept; [ ! -f $@ ] || cp -p $@ $@.kept
	@python3 layout/wiring.py $* build/magic/$*.spice $@.new --layout-log build/layout/$*.log && mv -f $@.new $@ \
	  && signoff extract signoff/lna.toml $* --to build/extracted \
	  || { rm -f $@.new $@; [ ! -f $@.kept ] || mv -f $@.kept $@; echo "make wiring: $* failed; the last good netlist is kept" >&2; exit 1; }
	@rm -f $@.kept

# Extraction and LVS of the whole core, with the verdict of the match
extract: netlists layout wiring
	signoff extract signoff/lna_core.toml lna_core
	@verdict=$$(grep -h "^Final result" $(LVS_OUT) 2>/dev/null | tail -n 1); \
	  echo "LVS of lna_core: $${verdict:-no verdict in $(LVS_OUT)}"; \
	  [ "$$verdict" = "Final result: Circuits match uniquely." ]

# Model fitted from the block benches at one corner
model:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make model: CORNER must be one of: $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory netlists venv layout wiring
	signoff sim signoff/lna.toml model --corner $(CORNER)

# Two-tone and compression sweeps of the model at every corner, into doc/linearity.rst
linearity: netlists venv layout wiring
	$(PYTHON) model/linearity.py --config signoff/lna.toml

# Two-tone run of the whole amplifier on transistors at tt, outside CI
twotone: netlists venv layout wiring
	signoff sim signoff/lna.toml twotone --corner tt --samples 0

# Plots of the last signoff run: S-parameters, NF against frequency and pulse waveforms
plots: venv
	$(PYTHON) tools/plot_sparams.py
	$(PYTHON) tools/plot_pulse.py

# Datasheet from the last signoff run and the committed plots
datasheet: venv
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
