PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := grulla_bias grulla_opamp grulla_core grulla_r2 grulla_hold grulla_buffer grulla_clkgen grulla_levelshift grulla_clkshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := grulla_core grulla_opamp grulla_r2
GDS := $(LAYOUTS:%=build/gds/%.gds)
MERGED := $(LAYOUTS:%=build/merged/%.spice)
# two of the kit's PCell scripts share a temporary file, so every KLayout run waits for this lock
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock $(CURDIR)/build/klayout.lock klayout -zz
BENCHES := sfdr pedestal ron ron_trim loop buffer kick edge wakeup pd active model logic flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
RUNS := benches/outside_ci.toml
RECORD = $(PYTHON) scripts/record_run.py --commit $$(cat build/runs/$@.commit)
# the rows that earlier targets appended to the runs log leave the tree as it was committed
START = mkdir -p build/runs && commit=$$(git describe --always) && \
  { git diff --quiet HEAD -- . ':(exclude)doc/runs.rst' || commit=$$commit-dirty; } && echo $$commit > build/runs/$@.commit
CROSSINGS := slow_hot,fast_cold,fast_hot_low,slow_bcs,fast_wcs

.PHONY: all netlists rtl gds merged rules layout-plots test check signoff plot clean $(BENCHES)
.PHONY: crossings sfdr-reltol ripple wakeup-phases power-up vddd-off pd-pulse noise datasheet datasheet-plots

all: netlists rtl gds merged

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q -i "unconnected\|^\*\*\*\* error" $@ || { echo "$@ has an unconnected pin"; exit 1; }

# the committed sheet must match what its script types out
xschem/grulla_r2.sch: xschem/grulla_r2.py
	$(PYTHON) $< $@

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/sg13g2_layers.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$(CURDIR)/$@
	@test -s $@ || { echo "$< wrote no layout"; exit 1; }

# the whole-circuit benches simulate Magic's extraction with parallel fingers merged
merged: $(MERGED)

.PRECIOUS: build/extracted/%.spice

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice build/gds/%.gds layout/merge_parallel.py layout/sg13g2_layers.py
	@mkdir -p build/merged
	$(PYTHON) layout/merge_parallel.py $< $@ --layout build/gds/$*.gds

layout-plots: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/plot_layout.py
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$< -rd png=$@

rules: $(GDS)
	$(KLAYOUT) -r layout/check_rules.py -rd gds="$(GDS)"

rtl: build/rtl/grulla_seq.vvp build/rtl/grulla_seq_cosim.model

build/rtl/grulla_seq.vvp: rtl/grulla_seq.sv rtl/grulla_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ngspice resolves the d_cosim argument from the run folder, so the build writes the absolute path
build/rtl/grulla_seq_cosim.model: build/rtl/grulla_seq.vvp
	echo '.model grulla_seq_vvp d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"]' > $@

test: all
	@mkdir -p build/typed
	$(PYTHON) xschem/grulla_r2.py build/typed/grulla_r2.sch
	for sheet in build/typed/*.sch; do cmp $$sheet xschem/$${sheet##*/} || exit 1; done
	$(PYTHON) -m pytest -q tests

check: test rules signoff

# every configuration runs whole, and any failure fails the target after the last one. The commit is
# written into the run's folder afterwards, because signoff empties that folder when a run starts.
signoff: all
	status=0; for config in $(CONFIGS); do \
	  commit=$$(git describe --always --dirty --exclude '*'); \
	  signoff run $$config || status=1; \
	  echo $$commit > build/signoff/$$(basename $$config .toml)/commit; \
	done; exit $$status

$(BENCHES): all
	signoff sim signoff/grulla.toml $@ --corner $(CORNER)

plot: all
	signoff sim signoff/grulla.toml sfdr --corner typ
	$(PYTHON) scripts/plot_sfdr.py build/signoff/grulla.sim.sfdr/spec/sfdr/typ doc/sfdr_transient.png

# runs outside CI, each appending its result to doc/runs.rst, failures too
crossings: all
	$(START)
	-signoff sim $(RUNS) ron loop buffer pedestal pd --corner $(CROSSINGS) -j 4 --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "ron.flatness_pct <= 5" --check "loop.pm_deg >= 55" \
	  --check "buffer.pm_deg >= 55" --check "pedestal.hd2_db >= 66" --check "pd.idda_na <= 100"

build/runs/sfdr_reltol.sp: benches/sfdr.sp
	@mkdir -p build/runs
	sed -e 's/^\.options reltol=1e-5 /.options reltol=1e-6 /' -e 's/^tran 0.5n 68.05u 0 [0-9.]*n uic$$/tran 0.5n 68.05u 0 1n uic/' $< > $@
	grep -q "reltol=1e-6" $@
	grep -q "^tran 0.5n 68.05u 0 1n uic$$" $@

# the deck of CI beside a reference at reltol 1e-6 and a 1 ns step limit, at every corner. A faster
# solver setting in the deck stands only while it stays within 0.1 dB of the reference.
sfdr-reltol: all build/runs/sfdr_reltol.sp
	$(START)
	-signoff sim $(RUNS) sfdr sfdr_reltol --corner typ,slow,fast -j 6 --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1" \
	  --check "|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 0.1"

# sfdr at slow with 30 mV peak at 109.375 kHz on one supply, a deck for each supply
build/runs/sfdr_ripple_%.sp: benches/sfdr.sp
	@mkdir -p build/runs
	sed -e '1s/^sfdr:/sfdr with 30 mV ripple on $*:/' \
	  -e '/^\.include .*benches\/sampler\.inc$$/a .param $*_ripple_peak = 30m' $< > $@
	grep -q "^\.param $*_ripple_peak = 30m" $@

ripple: all build/runs/sfdr_ripple_vddd.sp build/runs/sfdr_ripple_vdda.sp
	$(START)
	-signoff sim $(RUNS) sfdr_ripple_vddd sfdr_ripple_vdda --corner slow -j 2 --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "sfdr_ripple_vddd.sfdr_db >= 66" \
	  --check "sfdr_ripple_vdda.sfdr_db >= 66"

wakeup-phases: all
	$(START)
	-signoff sim $(RUNS) wakeup_phases --corner slow --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "wakeup_phases.wake_us <= 2"

power-up: all
	$(START)
	-signoff sim $(RUNS) power_up --corner typ --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "power_up.wake_us <= 2"

vddd-off: all
	$(START)
	-signoff sim $(RUNS) vddd_off --corner typ --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "vddd_off.blocks_awake <= 0" --check "vddd_off.idda_na <= 100"

pd-pulse: all
	$(START)
	-signoff sim $(RUNS) pd_pulse --corner typ --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --check "pd_pulse.pd_pulse_failures <= 0" --check "pd_pulse.wake_us <= 2"

# parts of the noise estimate at every corner, whose total CI judges as row noise_uv
noise: all
	$(START)
	-signoff sim $(RUNS) noise --corner typ,slow,fast -j 3 --out build/runs/$@ | tee build/runs/$@.log
	$(RECORD) build/runs/$@.log --run $@ --figure noise.vh_noise_uv --figure noise.buffer_noise_uv \
	  --figure noise.noise_uv --figure noise.snr_db

# the datasheet's table and curves from one whole signoff run, stamped with its commit
RUN ?= build/signoff/grulla
RUN_COMMIT = $$(cat $(RUN)/commit)
datasheet: datasheet-plots
	$(PYTHON) scripts/datasheet_table.py $(RUN)/spec/values.csv doc/datasheet.rst \
	  --limits signoff/grulla.limits.toml --limits signoff/grulla.toml --commit $(RUN_COMMIT)

datasheet-plots:
	@test -s $(RUN)/commit || { echo "$(RUN)/commit is missing, so the run's commit is unknown"; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc --commit $(RUN_COMMIT)

clean:
	rm -rf build
