# Hybrid SAR/single-slope ADC

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/adc.toml

.PHONY: all build rtl layout layout-plot layout-drv-plot layout-sampler-plot layout-preamp-plot layout-latch-plot gmid generated mismatch-check ripple-coupling duty crossings sndr-noise plots sizing test convert bench logic logic-fault capture-late flow signoff pending clean

all: build generated

# What the configurations simulate: the compiled control, the drawn array, its drivers, the sampler, the preamp and the latch
build: rtl layout

# Compile the control for d_cosim
# ngspice lower-cases the sim_args of a d_cosim model, so a checkout path with a
# capital letter would name a missing file and hang or kill the control. The
# compiled control is therefore copied to a lower-case folder named after a hash
# of this checkout's path, and the include written here names that copy.
# The model card is staged beside the copy, because Icarus can hang when its
# program is missing: a run whose staging folder is gone then stops at once on
# the missing include, with the path in its error.
# Every file is written under a temporary name and then renamed, so a run in
# another shell never reads one half written. Each staging folder names its
# checkout, and one whose checkout is gone (such as a fault copy that signoff
# has removed) is deleted here, so they do not pile up in /tmp.
STAGE := /tmp/ocarina-slope-$(shell printf '%s' "$(CURDIR)" | sha1sum | cut -c1-16)

rtl: build/rtl/adc_ctrl.vvp
	for stage in /tmp/ocarina-slope-*; do \
	  if [ -f "$$stage/checkout" ] && [ ! -d "$$(cat "$$stage/checkout")" ]; then rm -rf "$$stage"; fi; \
	done
	mkdir -p $(STAGE)
	printf '%s\n' "$(CURDIR)" > $(STAGE)/checkout.$$$$ && mv -f $(STAGE)/checkout.$$$$ $(STAGE)/checkout
	cp build/rtl/adc_ctrl.vvp $(STAGE)/adc_ctrl.vvp.$$$$ && mv -f $(STAGE)/adc_ctrl.vvp.$$$$ $(STAGE)/adc_ctrl.vvp
	printf '%s\n' '* d_cosim model of the control, written by make rtl' \
	  '.model adc_ctrl d_cosim simulation="ivlng" sim_args=["$(STAGE)/adc_ctrl.vvp"]' \
	  > $(STAGE)/adc_ctrl_cosim.spice.$$$$ && mv -f $(STAGE)/adc_ctrl_cosim.spice.$$$$ $(STAGE)/adc_ctrl_cosim.spice
	printf '%s\n' '* Staged d_cosim model of the control, written by make rtl' \
	  '.include $(STAGE)/adc_ctrl_cosim.spice' \
	  > build/rtl/adc_ctrl_cosim.spice.$$$$ && mv -f build/rtl/adc_ctrl_cosim.spice.$$$$ build/rtl/adc_ctrl_cosim.spice

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@.$$$$ $< && mv -f $@.$$$$ $@

# Draw the C-DAC array, its drivers, the sampler, the preamp and the latch as build/gds/cdac.gds, cdac_drv.gds,
# sampler.gds, preamp.gds and latch.gds
layout:
	$(PYTHON) layout/cdac_layout.py
	$(PYTHON) layout/cdac_drv_layout.py
	$(PYTHON) layout/sampler_layout.py
	$(PYTHON) layout/preamp_layout.py
	$(PYTHON) layout/latch_layout.py

# Picture of the drawn array for the docs
layout-plot: layout
	$(PYTHON) python/plot_layout.py build/gds/cdac.gds doc/img/cdac_layout.png

# Picture of the drawn drivers for the docs
layout-drv-plot: layout
	$(PYTHON) python/plot_layout.py build/gds/cdac_drv.gds doc/img/cdac_drv_layout.png --block drivers

# Picture of the drawn sampler for the docs
layout-sampler-plot: layout
	$(PYTHON) python/plot_layout.py build/gds/sampler.gds doc/img/sampler_layout.png --block sampler

# Picture of the drawn preamp for the docs
layout-preamp-plot: layout
	$(PYTHON) python/plot_layout.py build/gds/preamp.gds doc/img/preamp_layout.png --block preamp

# Picture of the drawn latch for the docs
layout-latch-plot: layout
	$(PYTHON) python/plot_layout.py build/gds/latch.gds doc/img/latch_layout.png --block latch

# Sweep the kit's devices into gm/ID tables
gmid:
	$(PYTHON) sizing/gmid_tables.py --corner $(CORNER)

# Type out the generated files again and check them against the committed ones
GENERATED := spice/cdac.spice benches/sampler.sp benches/cdac.sp tests/cases

generated:
	$(PYTHON) spice/cdac_netlist.py
	$(PYTHON) benches/sampler_bench.py
	$(PYTHON) benches/cdac_bench_code.py
	$(PYTHON) tests/cases/make_cases.py
	git diff --exit-code $(GENERATED)

# Show that every MIM unit draws its own mismatch
mismatch-check:
	$(PYTHON) spice/cdac_netlist.py --check-mismatch

# Print the block sizes from the gm/ID tables
sizing: gmid
	$(PYTHON) sizing/size_preamp.py
	$(PYTHON) sizing/size_latch.py
	$(PYTHON) sizing/size_sampler.py
	$(PYTHON) sizing/size_cdac.py
	$(PYTHON) sizing/size_cdac_drv.py

# Unit tests: measurement code and the control's Icarus bench
test:
	$(PYTHON) -m pytest -v tests

# One whole-ADC conversion bench at one corner
convert: build
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0

# Any bench at one corner, e.g. make bench BENCH=comparator CORNER=ss_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Control around the ideal model in Icarus, with the reset test
logic:
	$(PYTHON) benches/logic_bench.py

# One-off: the logic bench on a copy with a planted control fault must fail
# make logic-fault FAULT=done_all_counter_bits picks the other one.
FAULT ?= capture_late

logic-fault:
	rm -rf build/logic_fault
	mkdir -p build/logic_fault
	rsync -a --exclude build --exclude .git ./ build/logic_fault/
	cd build/logic_fault && patch -p1 < tests/faults/$(FAULT).patch
	$(MAKE) -C build/logic_fault rtl
	cd build/logic_fault && signoff sim $(CONFIG) logic

capture-late:
	$(MAKE) logic-fault FAULT=capture_late

# OpenROAD flow of the control at the slow and fast corners, in build/flow
flow:
	bash flow/run_flow.sh

# Whole sign-off, every bench at every corner
signoff: build generated
	signoff run $(CONFIG)

# One-off: the ripple bench on a copy with 50 fF from dvdd to top_p must fail
ripple-coupling:
	rm -rf build/ripple_coupling
	mkdir -p build/ripple_coupling
	rsync -a --exclude build --exclude .git ./ build/ripple_coupling/
	cd build/ripple_coupling && patch -p1 < tests/faults/dvdd_to_top_coupling.patch
	$(MAKE) -C build/ripple_coupling rtl layout
	cd build/ripple_coupling && signoff sim $(CONFIG) ripple --corner tt --at vdd=1.65

# One-off: the convert bench at ss_cold with a 40% and a 60% clock duty, each on a copy
# The rising edges stay on whole microseconds and only the falling edge moves.
DUTIES := 40 60

duty: $(addprefix duty-,$(DUTIES))

duty-%:
	rm -rf build/duty_$*
	mkdir -p build/duty_$*
	rsync -a --exclude build --exclude .git ./ build/duty_$*/
	sed -i "s/ 2n 2n 498n 1u)/ 2n 2n $$(( $* * 10 - 2 ))n 1u)/" build/duty_$*/benches/harness.spice
	grep -q " 2n 2n $$(( $* * 10 - 2 ))n 1u)" build/duty_$*/benches/harness.spice
	$(MAKE) -C build/duty_$* rtl layout
	cd build/duty_$* && signoff sim $(CONFIG) convert --corner ss_cold --samples 0 > convert.log 2>&1; \
	  status=$$?; cat convert.log; exit $$status

# One-off: each block's shortest bench at the crossings of the specification's ranges
# The corners are in benches/crossings.toml, outside signoff/, so CI does not run them.
# Benches run one at a time; a missed row is recorded and the target fails at the end.
CROSSINGS := ss_cold_passives_low ff_hot_low_supply ss_hot ff_cold
CROSSING_BENCHES := comparator preamp sampler cdac convert

crossings: build
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossing $$corner, bench $$bench"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.txt 2>&1 || status=1; \
	    grep -E "^(row|$$bench )" build/crossings/$$corner-$$bench.txt; \
	  done; \
	done; \
	exit $$status

# One-off: the model's SNDR at ff_hot with the comparator noise forced to 0.6 mV rms
# Only this target sets the variable, so the model bench of CI takes the preamp bench's noise.
sndr-noise: build
	mkdir -p build/sndr_noise
	MODEL_FORCE_COMPARATOR_NOISE_MV=0.6 signoff sim $(CONFIG) model --corner ff_hot \
	  --out build/sndr_noise/run > build/sndr_noise/model.log 2>&1; \
	  status=$$?; grep -E "^row sndr" build/sndr_noise/model.log; \
	  grep -hE "^(sndr_db|amplitude_vppd|comparator_noise_mv) =" build/sndr_noise/run/spec/model/ff_hot/command.log; \
	  exit $$status

# Datasheet plots and tables from a sign-off run, e.g. make datasheet RUN=build/signoff/adc
# The drawn blocks' own runs are taken from beside it, and PLOTS picks some of the plots.
RUN ?= build/signoff/adc
CDAC_RUN ?= $(dir $(RUN))cdac
DRV_RUN ?= $(dir $(RUN))cdac_drv
BLOCK_RUNS ?= $(addprefix $(dir $(RUN)),sampler preamp latch)
PLOTS ?= static,ripple,linearity,seeds,spectrum

.PHONY: datasheet

plots:
	$(PYTHON) python/plot_datasheet.py $(RUN) --out doc/img --only $(PLOTS)

datasheet: plots layout-plot layout-drv-plot layout-sampler-plot layout-preamp-plot layout-latch-plot
	$(PYTHON) python/datasheet_tables.py $(RUN) $(CDAC_RUN) $(DRV_RUN) $(BLOCK_RUNS)

pending:
	cat signoff/pending

clean:
	rm -rf build spec $(STAGE)
