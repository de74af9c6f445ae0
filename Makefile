# Receiver slice: build, simulate, test and sign off.
#   make netlists   xschem leaves -> build/xschem/CELL.spice
#   make venv       the pinned Python packages of requirements.txt into build/venv
#   make lane       the transistor lane at the typical corner, through signoff
#   make model sampler monitor pi   the model bench and the block benches at the typical corner
#   make sampler-timing             the sampler bench with its clock-to-QP and aperture, at tt, ss
#                                   and ff (not in CI: no row judges them; about 15 minutes a corner)
#   make pi-inl-schematic           the pi bench's phase table (run_pi.py --table) on the schematic
#                                   pi at tt, ss and ff -> docs/pi_inl_schematic.json (not in CI)
#   make sampler-noise              the sampler's input-referred noise at tt, ss and ff
#                                   (benches/blocks/sa_noise.py; not in CI: model/stated.py states it)
#   make logic reset                the logic's self-checking bench and its reset test (Icarus)
#   make jtol       the CDR's jitter tolerance on the model (not in CI): docs/jtol.md, docs/jtol.png
#   make flow       the logic through the kit's stock OpenROAD flow (flow/run_flow.py), through
#                   signoff; NUM_CORES sets the flow's cores (the machine's by default)
#   make test       the project's own tests
#   make layout     the drawn pi (layout/pi.tcl in Magic) -> build/layout/pi.mag, its device cells, pi.gds
#   make layout-png docs/pi_layout.png from the built layout (layout/render.py, KLayout's Python)
#   make signoff    signoff run, whole, on every configuration in signoff/
#   make docs RUN="..."  the plots in docs/ (generated files, committed; the eye needs make lane first)
#   make datasheet RUN="..."  docs/datasheet.md (generated, committed) from a whole make signoff
#   make sweep-lane-ss sweep-mismatch sweep-pi-mismatch sweep-logic   the long sweeps (not in CI),
#                   each writing its section of docs/long_sweeps.md (benches/sweeps/run_sweep.py)
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
PYTHON := build/venv/bin/python
VENV := build/venv/.installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The memory pool (benches/lib/memory_pool.py): every ngspice run of every target takes its
# deck's estimated peak from it before it starts (benches/lib/spice.py run), and the flow and
# the logic's simulations their stated shares, so that the runs in flight at once hold at most
# MEMORY_POOL_MB between them, however they overlap. One pool for the whole tree, exported to
# every command: make signoff's two configurations, their planted faults (signoff runs them in
# copies of the project with this environment) and make test, which .ci/run starts beside it,
# all draw from the same folder. 18,000 MB of this machine's 24 GB, or three quarters of a
# smaller machine's memory; the rest is left to the benches' Python, signoff and the system.
MEMORY_POOL_MB ?= $(shell awk '/^MemTotal/ {mb = int($$2 / 1024 * 3 / 4); print (mb < 18000 ? mb : 18000)}' /proc/meminfo)
export VERNIER_MEMORY_POOL ?= $(CURDIR)/build/memory-pool
export VERNIER_MEMORY_MB ?= $(MEMORY_POOL_MB)

.PHONY: netlists venv layout layout-png lane model sampler monitor pi pi-inl-schematic sampler-timing sampler-noise logic reset flow jtol test signoff docs datasheet clean \
  sweep-lane-ss sweep-mismatch sweep-pi-mismatch sweep-logic
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@ (see build/xschem/$*.log)"; exit 1; }

# The drawn pi: Magic runs layout/pi.tcl, which draws into build/layout/ afresh and fails on a
# DRC error of Magic's full rules (its log: build/layout/pi.log).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pi.mag
build/layout/pi.mag: layout/pi.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pi.tcl > build/layout/pi.log 2>&1 < /dev/null \
	  || { grep -v Diagnostic build/layout/pi.log | tail -n 20; exit 1; }
	@grep '^pi:' build/layout/pi.log
PYTHON_EXE ?= python3
layout-png: build/layout/pi.mag
	$(PYTHON_EXE) layout/render.py build/layout/pi.gds docs/pi_layout.png

venv: $(VENV)
$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Each bench's target builds all that signoff reads for its cells: the netlists, the venv and
# the drawn pi's layout (lane.toml gives the pi's layout, which every bench's netlist takes).
lane model sampler monitor pi: netlists $(VENV) layout
	signoff sim signoff/lane.toml $@ --corner tt

sampler-timing: netlists $(VENV) layout
	@for corner in tt ss ff; do SAMPLER_TIMING=1 signoff sim signoff/lane.toml sampler --corner $$corner --samples 0 || exit 1; done

# The phase table of lane.toml's bench pi (run_pi.py --table: its fixture, its three transients
# side by side) on the schematic pi, not in CI: --schematic has signoff simulate
# build/xschem/pi.spice where lane.toml gives the pi's layout; its run folder's tables go into
# docs/pi_inl_schematic.json (generated, committed), which make datasheet plots beside the
# extracted tables of the sign-off run. PI_INL_JOBS corners at a time (each runs three ngspice).
PI_INL_RUN ?= build/pi-inl-schematic
PI_INL_JOBS ?= 1
pi-inl-schematic: netlists $(VENV)
	signoff sim signoff/lane.toml pi --schematic --corner tt,ss,ff -j $(PI_INL_JOBS) --out $(PI_INL_RUN)
	$(PYTHON) benches/pi/inl_data.py $(PI_INL_RUN) docs/pi_inl_schematic.json --command "make pi-inl-schematic"

sampler-noise: netlists $(VENV)
	$(PYTHON) benches/blocks/sa_noise.py tt ss ff

logic reset: $(VENV)
	signoff sim signoff/lane.toml $@

flow: $(VENV)
	signoff sim signoff/lane.toml flow

# The CDR's jitter tolerance on the model, not in CI (no row reads it): tb/jtol.py runs rx_digital
# in Icarus around the bit-level link of model/nominal.py's parameters, with sinusoidal jitter on
# the far end at 8 frequencies from 0.1 to 20 MHz, a bisection of 10 points a frequency, each
# point 100,000 bits at two seeds side by side (2 cores, two Icarus simulations at a time), into
# build/jtol/; it writes docs/jtol.md and docs/jtol.png (generated, committed), naming the commit.
# About 30 minutes on 2 cores (29.4 and 31.7 in two runs, with other work on the machine).
jtol: $(VENV)
	$(PYTHON) -m tb.jtol --out docs/jtol.md --png docs/jtol.png --folder build/jtol

# The project's own tests: one pytest process a test file, TEST_JOBS of them at a time (the
# machine's cores), each with a temporary folder of its own under build/tests/, where each file's
# log stays; a line a file, then the whole log of every file that failed (the scan on the model
# and the front end in ngspice, about two minutes together, set the time).
TEST_FILES := $(sort $(wildcard tests/test_*.py))
TEST_JOBS ?= $(shell nproc)
test: netlists $(VENV)
	@rm -rf build/tests; mkdir -p build/tests
	@printf '%s\n' $(TEST_FILES) | xargs -P $(TEST_JOBS) -I{} sh -c 'name=$$(basename {} .py); \
	  $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/tests/$$name.tmp {} > build/tests/$$name.log 2>&1 \
	  || touch build/tests/$$name.failed; echo "$$name: $$(tail -n 1 build/tests/$$name.log)"'
	@failed=$$(ls build/tests/*.failed 2>/dev/null); [ -z "$$failed" ] || { for f in $$failed; do \
	  echo "== $${f%.failed}.log"; cat "$${f%.failed}.log"; done; echo "tests failed: $$failed"; exit 1; }
	@test $$(ls build/tests/*.log | wc -l) -eq $(words $(TEST_FILES)) || { echo "a test file left no log"; exit 1; }

# The configurations run side by side (the drawn pi's sign-off fits beside the lane's long
# transients), each into its log under build/signoff-logs/, printed whole in turn when all have
# ended; the exit status is the worst of theirs. SIGNOFF_JOBS: the runs each keeps in flight
# (signoff run -j), one more than the machine's cores, so that each of lane.toml's three faults
# reruns its benches on 3 (9 // 3 on 8 cores): the ctle fault's three model runs in one round
# rather than two. With twelve in flight the lanes took 67 to 69 minutes and the peak memory left
# 1 GB of this machine's 24 GB free (docs/failures/ci-time.md, attempt 11). The count sets the
# runs signoff keeps going, not the memory: a run waits for its share of the pool above.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))
signoff: netlists $(VENV) layout
	@rm -rf build/signoff-logs; mkdir -p build/signoff-logs; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; wait; status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  rc=$$(cat build/signoff-logs/$$name.rc 2>/dev/null || echo 99); [ "$$rc" -le "$$status" ] || status=$$rc; \
	done; exit $$status

# The tt runs whose eye and training trace go into docs/: make lane and make model's by default,
# or a sign-off's (LANE_TT=.../spec/lane/tt MODEL_TT=.../spec/model/tt); RUN names the run that
# made them (for example "the fresh-clone CI run of 1234abc"), which each plot then states.
LANE_TT ?= build/signoff/lane.sim.lane/spec/lane/tt
MODEL_TT ?= build/signoff/lane.sim.model/spec/model/tt
docs: $(VENV)
	$(PYTHON) channel/plot_loss.py
	@test -n "$(RUN)" || { echo "make docs needs RUN, the run that made $(LANE_TT) and $(MODEL_TT)"; exit 1; }
	@test -f $(LANE_TT)/lane.txt || { echo "no $(LANE_TT)/lane.txt: run make lane first"; exit 1; }
	$(PYTHON) benches/lane/plot_eye.py $(LANE_TT) docs/eye_tt.png \
	  "Schematic with the pi extracted, tt 1.8 V 27 C, bench lane of $(RUN), PRBS7, bits counted in the title"
	@test -f $(MODEL_TT)/training_trace_+300ppm.png || { echo "no $(MODEL_TT)/training_trace_+300ppm.png: run make model first"; exit 1; }
	$(PYTHON) benches/lane/caption.py $(MODEL_TT)/training_trace_+300ppm.png docs/training_trace.png \
	  "Made by tb/train.py cdr_run in bench model at tt, +300 ppm, of $(RUN) (model and logic)"

# The datasheet and its plots (the ngspice eyes above the scan's eye maps; the model's bathtubs and
# BER contours; the samplers' offsets before and after trim; the pi's INL, the extracted tables of
# that run against the schematic's of docs/pi_inl_schematic.json, made by make pi-inl-schematic),
# from the whole sign-off run under build/signoff (make signoff, or .ci/run, which writes them
# under build/); RUN names that run, DATASHEET and EYE_SCAN are where they go, the other plots
# beside them (the datasheet links them).
DATASHEET ?= docs/datasheet.md
EYE_SCAN ?= $(dir $(DATASHEET))eye_scan.png
PI_INL ?= $(dir $(DATASHEET))pi_inl.png
datasheet: $(VENV)
	@test -n "$(RUN)" || { echo "make datasheet needs RUN, the run that made build/signoff"; exit 1; }
	$(PYTHON) benches/lane/plot_scan.py build/signoff/lane/spec/lane $(EYE_SCAN) \
	  "Above: ngspice, schematic with the pi extracted; below: rx_scan on the model; bench lane of $(RUN)"
	$(PYTHON) model/plot_stat_eye.py build/signoff/lane/spec/model $(dir $(DATASHEET))bathtub.png \
	  $(dir $(DATASHEET))ber_contour.png "$(RUN)"
	$(PYTHON) benches/sampler/plot_offset.py build/signoff/lane/spec $(dir $(DATASHEET))sampler_offset.png "$(RUN)"
	$(PYTHON) benches/pi/plot_inl.py docs/pi_inl_schematic.json build/signoff/lane $(PI_INL) "$(RUN)"
	$(PYTHON) docs/datasheet.py --run "$(RUN)" --signoff build/signoff --out $(DATASHEET)

# The specification's long sweeps, outside CI (no row, no .ci/run): each runs its signoff sim
# commands niced, SWEEP_JOBS (2) runs in flight, into build/sweeps/SWEEP/, then writes its
# section of docs/long_sweeps.md from their output, failures too; the exit status is the runs'.
# Their extent is a count: LANE_READS CK250 periods compared (8 bits each; CI's lane reads 32),
# MISMATCH_SAMPLES and PI_SAMPLES seeds, LOGIC_ROUNDS rounds of the logic bench.
LANE_READS ?= 128
MISMATCH_SAMPLES ?= 100
PI_SAMPLES ?= 5
LOGIC_ROUNDS ?= 7
SWEEP := $(PYTHON) benches/sweeps/run_sweep.py
sweep-lane-ss sweep-mismatch sweep-pi-mismatch sweep-logic: netlists $(VENV) layout
	@sweep=$(patsubst sweep-%,%,$@); status=0; \
	$(SWEEP) run $$sweep --reads $(LANE_READS) --samples $(if $(filter sweep-pi-mismatch,$@),$(PI_SAMPLES),$(MISMATCH_SAMPLES)) \
	  --rounds $(LOGIC_ROUNDS) || status=$$?; \
	$(SWEEP) doc $$sweep || { [ $$status -ne 0 ] || status=1; }; exit $$status

clean:
	rm -rf build
