SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/channel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout plots channel test tcltest signoff cases slow-ramp powerup beam-on crossed cpu datasheet figures gnuplot clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := csa scfet_array multiplier

all: logic layout

# calibration logic for d_cosim
logic: build/rtl/calibration.vvp

build/rtl/calibration.vvp: rtl/calibration.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# the logic's self-checking bench around the discriminator model, and its reset test, as signoff runs them
.PHONY: logic-bench
logic-bench:
	mkdir -p build/logic_bench
	SIGNOFF_DIR=$(CURDIR)/build/logic_bench tclsh tcl/bench/logic.tcl

# the drawn front end, one magic script a cell
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# pictures of the drawn cells for the documents, rendered by KLayout with the kit's colours
plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the whole channel at typical, with its figures
channel: logic
	signoff sim $(CONFIG) channel --corner tt

# the project's tests, then the whole sign-off
test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# every configuration in signoff/, whole
signoff: logic layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# long runs, recorded under doc/runs with the command and the date
doc/runs:
	mkdir -p $@

slow-ramp: logic | doc/runs
	@echo "# written by make slow-ramp on $$(date -u +%F): calibration on a 1.6 mV/us supply ramp" > doc/runs/slow_ramp.txt
	signoff sim --out build/signoff/slow_ramp $(CONFIG) slow_ramp --corner ss_cold,tt,ff_hot | tee -a doc/runs/slow_ramp.txt

# the calibration at power-up on the whole channel over the 20 mismatch samples of each corner, at 50 pA and
# with no leakage, judged by the rows of signoff/powerup/powerup.toml; each run adds its own section to the
# record. A run that misses a row exits non-zero, which the record shows, and the next one goes on.
# POWERUP_FAULT names a deliberate test bug of tests/faults, applied to a copy of the project in
# build/powerup_fault, where the runs then take place
POWERUP_LEAKAGE := startup_50pa startup
POWERUP_CORNERS := tt,ss_cold,ff_hot
POWERUP_CONFIG := signoff/powerup/powerup.toml
POWERUP_FAULT :=
POWERUP_ROOT := $(if $(POWERUP_FAULT),build/powerup_fault,.)

powerup: logic layout | doc/runs
	@echo "# written by make powerup on $$(date -u +%F), commit $$(git rev-parse --short HEAD)$(if $(POWERUP_FAULT), with the deliberate test bug $(POWERUP_FAULT) applied to a copy,): calibration at power-up, 20 mismatch samples a corner, benches $(POWERUP_LEAKAGE) at $(POWERUP_CORNERS)" >> doc/runs/powerup.txt
	$(if $(POWERUP_FAULT),rm -rf $(POWERUP_ROOT) && mkdir -p $(POWERUP_ROOT)/build \
		&& cp -r Makefile bench rtl signoff spice tcl $(POWERUP_ROOT)/ && cp -r build/rtl build/layout $(POWERUP_ROOT)/build/ \
		&& patch -d $(POWERUP_ROOT) -p1 < $(POWERUP_FAULT),true)
	for bench in $(POWERUP_LEAKAGE); do \
		(cd $(POWERUP_ROOT) && signoff sim --out build/signoff/powerup_$$bench -j $$(nproc) $(POWERUP_CONFIG) $$bench \
			--corner $(POWERUP_CORNERS) --samples 20) | tee -a doc/runs/powerup.txt || true; \
	done

beam-on: logic | doc/runs
	@echo "# written by make beam-on on $$(date -u +%F): calibration with 18,000 e- photons at 1 Mcount/s during the search" > doc/runs/beam_on.txt
	signoff sim --out build/signoff/beam_on $(CONFIG) beam_on --corner tt,ss_cold,ff_hot | tee -a doc/runs/beam_on.txt

# each block's shortest bench at the crossed corners of signoff/crossed/crossed.toml
CROSSED := ff_hot_low_supply,ss_hot,ff_high_rc_hot,ff_high_rc_cold,ss_low_rc_cold,ss_low_rc_hot
CROSSED_BENCHES := csa_loop multiplier_loop shaper_loop bias_start tail pulse noise startup startup_50pa

crossed: logic layout | doc/runs
	@echo "# written by make crossed on $$(date -u +%F): each block's shortest bench at the crossed corners" > doc/runs/crossed.txt
	for bench in $(CROSSED_BENCHES); do \
		signoff sim --out build/signoff/crossed_$$bench -j 4 signoff/crossed/crossed.toml $$bench --corner $(CROSSED) | tee -a doc/runs/crossed.txt; \
	done
	signoff sim --out build/signoff/crossed_calibration -j 4 signoff/crossed/crossed.toml calibration --corner $(CROSSED) --samples 0 | tee -a doc/runs/crossed.txt

# CPU of each bench of the sign-off at its corners and samples, one bench at a time; a run that misses
# a row exits non-zero, which the record shows, and the timing goes on
CPU_BENCHES := noise pulse linearity tail startup startup_50pa channel csa_loop multiplier_loop shaper_loop bias_start calibration

cpu: logic layout | doc/runs
	@echo "# written by make cpu on $$(date -u +%F) with $$(nproc) cores: bench, user and system CPU in s, wall in s" > doc/runs/cpu.txt
	for bench in $(CPU_BENCHES); do \
		/usr/bin/time -f "channel $$bench %U %S %e" -a -o doc/runs/cpu.txt \
			signoff sim --out build/signoff/cpu_$$bench -j 4 $(CONFIG) $$bench --corner tt,ss_cold,ff_hot > /dev/null || true; \
	done
	for bench in csa_loop tail multiplier_loop; do \
		/usr/bin/time -f "front_end $$bench %U %S %e" -a -o doc/runs/cpu.txt \
			signoff sim --out build/signoff/cpu_fe_$$bench -j 4 signoff/front_end.toml $$bench --corner tt,ss_cold,ff_hot > /dev/null || true; \
	done
	cat doc/runs/cpu.txt

# the calibration logic through the kit's stock OpenROAD flow, from synthesis to a finished block
.PHONY: flow
flow:
	tclsh flow/run.tcl build/flow

# the datasheet from the values of a sign-off and the records under doc/runs: make datasheet
# VALUES=build/signoff/channel/spec/values.csv RUN="the .ci/run of DATE on commit X"; DRAFT=1 marks
# missing record values in the text in place of failing
datasheet:
	@test -n "$(VALUES)" || { echo "make datasheet needs VALUES=path/to/values.csv and RUN=\"the run that wrote it\""; exit 1; }
	@test -f "$(VALUES)" || { echo "$(VALUES) is missing"; exit 1; }
	@test -n "$(RUN)" || { echo "make datasheet needs RUN=\"the run that wrote $(VALUES)\""; exit 1; }
	tclsh tcl/datasheet.tcl --values "$(VALUES)" --run "$(RUN)" $(if $(DRAFT),--draft)

# the datasheet's plots, each from its own run under build/figures; the histogram needs the model's
# record doc/runs/model_threshold.txt
FIGURES := build/figures
STAMP = $$(date -u +%F), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)doc' || echo ' with local changes')

gnuplot:
	@command -v gnuplot > /dev/null || apt-get install -y --no-install-recommends gnuplot-nox \
		|| { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	@command -v gnuplot > /dev/null

figures: logic layout gnuplot | doc/runs
	mkdir -p $(FIGURES)
	@echo "# written by make figures on $$(date -u +%F): the runs behind the datasheet's plots" > doc/runs/figures.txt
	signoff sim --out $(FIGURES)/linearity $(CONFIG) linearity --corner tt > $(FIGURES)/linearity.log 2>&1 & linearity=$$!; \
	signoff sim --out $(FIGURES)/calibration $(CONFIG) calibration --corner tt --samples 0 > $(FIGURES)/calibration.log 2>&1; \
	calibration=$$?; wait $$linearity; linearity=$$?; tail -n 3 $(FIGURES)/linearity.log $(FIGURES)/calibration.log; \
	test $$linearity = 0 -a $$calibration = 0
	signoff sim --out $(FIGURES)/noise -j 2 $(CONFIG) noise --corner tt --at temp=0,10,20,30,40,50,60,70 > $(FIGURES)/noise.log 2>&1 \
		|| { tail -20 $(FIGURES)/noise.log; exit 1; }
	tclsh tcl/figures.tcl pulses --input $(FIGURES)/linearity --png doc/plot_pulses.png --data $(FIGURES)/plots \
		--run "signoff sim of linearity at tt, $(STAMP)" --record doc/runs/figures.txt
	tclsh tcl/figures.tcl enc --input $(FIGURES)/noise --png doc/plot_enc.png --data $(FIGURES)/plots \
		--run "signoff sim of noise at tt, 0 to 70 C, $(STAMP)" --record doc/runs/figures.txt
	tclsh tcl/figures.tcl calibration --input $(FIGURES)/calibration --png doc/plot_calibration.png --data $(FIGURES)/plots \
		--run "signoff sim of calibration at tt, samples 0, $(STAMP)" --record doc/runs/figures.txt
	tclsh tcl/figures.tcl histogram --input doc/runs/model_threshold.txt --png doc/plot_threshold_error.png --data $(FIGURES)/plots \
		--run "doc/runs/model_threshold.txt" --record doc/runs/figures.txt

# the real-number model at each corner, two corners at a time; each run starts with the model bench at
# its corner, and the record holds the model's figures
MODEL_CORNERS := tt ss_cold ff_hot
RECORD_STAMP = $$(date -u +%F) (commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)doc' || echo ' with local changes'))

.PHONY: model-threshold model-drift model-train

# the photon train: each corner runs the model and noise benches on the transistors first, and the
# record holds the model's figures, or why a corner failed
model-train: layout | doc/runs
	@echo "# written by make model-train on $(RECORD_STAMP): the model's Poisson train at 1 Mcount/s, pile-up loss and line broadening, model figures" > doc/runs/model_train.txt
	rm -rf build/model_train
	mkdir -p build/model_train
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I CORNER /usr/bin/time -o build/model_train/CORNER.time -f '%U %S %e' \
		sh -c 'tclsh tcl/model/train.tcl CORNER build/model_train/CORNER > build/model_train/CORNER.log 2>&1' || true
	tclsh tcl/model/train.tcl --record build/model_train $(MODEL_CORNERS) 2>&1 | tee -a doc/runs/model_train.txt

model-threshold: layout | doc/runs
	rm -rf build/model_threshold
	mkdir -p build/model_threshold
	@echo "# written by make model-threshold on $(RECORD_STAMP): threshold error after calibration in the real-number model, 1,000 samples a corner of the untrimmed offset with the search noise at the discriminator; error is the vth at which hit flips with s at its baseline, less vbl, over the noise bench's gain (code 1 held); sigma is the rms about zero" > doc/runs/model_threshold.txt
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I CORNER /usr/bin/time -a -o build/model_threshold/CORNER.log -f 'cpu_user_s_CORNER = %U' \
		sh -c 'tclsh tcl/model/threshold.tcl CORNER build/model_threshold > build/model_threshold/CORNER.log 2>&1' || true
	tclsh tcl/model/record.tcl threshold build/model_threshold $(MODEL_CORNERS) | tee -a doc/runs/model_threshold.txt

model-drift: layout | doc/runs
	rm -rf build/model_drift
	mkdir -p build/model_drift
	@echo "# written by make model-drift on $(RECORD_STAMP): drift of the threshold per pA of leakage that appears after calibration, from 0 to 50 pA; model at each corner (flip point), transistors at tt (baseline at s in the tail bench), both over their own gain at s; negative when the threshold falls towards the baseline" > doc/runs/model_drift.txt
	printf '%s\n' $(MODEL_CORNERS:%=model_%) transistor_tt | xargs -P 2 -I RUN /usr/bin/time -a -o build/model_drift/RUN.log -f 'cpu_user_s_RUN = %U' \
		sh -c 'run=RUN; tclsh tcl/model/drift.tcl $${run%%_*} $${run#*_} build/model_drift > build/model_drift/RUN.log 2>&1' || true
	tclsh tcl/model/record.tcl drift build/model_drift $(MODEL_CORNERS) | tee -a doc/runs/model_drift.txt

# measurement test cases
cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
