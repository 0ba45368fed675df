# latis: benches, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv

# records outside ci; the circuit named here heads every record
CIRCUIT := rebuilt channel (symmetric cells on a replica cascode bias, LP1's second section and LP2 three units wide, n4 resting low on a shifted tap)
NETLIST := with the CSA extracted and the rest as schematic
RECORD_CORNERS := tt ss_cold
CROSSINGS := ss_cold_bcs ff_hot_bcs ff_cold_wcs
CROSSING_BENCHES := lin pulse noise stb startup

.PHONY: test unit layout extracted layout-png signoff pulse noise-split bench-times configs supplies swings tune-nodes \
	crossings mismatch pulse-fit cells cell-figures curves pileup linearity clean

test: unit layout extracted signoff bench-times
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

# the drawn csa, rebuilt from its script on every run; signoff/latis_csa.toml judges it and
# signoff/latis.toml simulates the channel with it extracted
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/csa.py build/gds/csa.gds

# the csa's extraction with the fingers of each device merged, which the channel simulates
extracted: layout
	signoff extract signoff/latis_csa.toml csa
	$(PYTHON) layout/merge.py build/extracted/csa.spice build/extracted/csa_merged.spice

# picture of the drawn csa for the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py build/gds/csa.gds doc/csa_layout.png

signoff: $(VENV)/.scipy
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# elapsed time of each bench at tt in the last sign-off run, from its run folder: a deck's log against
# its deck, a command's log against its command line
bench-times:
	@echo "== bench time at tt (s)"
	@for dir in build/signoff/latis/spec/*/tt; do \
	  if test -f $$dir/run.log; then log=run.log; start=run.sp; \
	  elif test -f $$dir/command.log; then log=command.log; start=command.log.cmd; \
	  else echo "$$dir: no run.log or command.log"; exit 1; fi; \
	  echo "$$(basename $$(dirname $$dir)) $$(( $$(stat -c %Y $$dir/$$log) - $$(stat -c %Y $$dir/$$start) ))"; \
	done

# plotting venv, beside the one that .ci/run makes for pytest
$(VENV)/bin/python:
	python3 -m venv $(VENV)

# the model bench fits with scipy, so signoff and the model's records run it from the venv
$(VENV)/.scipy: | $(VENV)/bin/python
	$(VENV)/bin/pip install --quiet --disable-pip-version-check scipy
	touch $@

$(VENV)/.matplotlib: | $(VENV)/bin/python
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# the channel at typical: a 30 fC pulse and the calibration steps, plotted in doc/pulse.png
pulse: $(VENV)/.matplotlib
	-signoff sim signoff/latis.toml cal --corner tt --samples 0
	$(VENV)/bin/python benches/curves.py pulse build/signoff/latis.sim.cal/spec/cal/tt/cal_wave.txt doc/pulse.png

comma := ,
space := $(subst ,, )
# datasheet curves as doc/*.png, with the numbers plotted in runs/curves.txt: lin at tt and tune at
# every corner from the last `signoff run signoff/latis.toml` (make test), the window and ENC against
# detector capacitance from their own runs at tt; signoff sim exits 1 on a missed row (ENC at 50 pF),
# which is recorded, while a run that printed nothing fails in curves.py
CURVE_CORNERS := tt ss_hot ss_cold ff_cold
CDET_PF := 10 20 35 50
SIGNOFF_RUN := build/signoff/latis/spec
curves: configs $(VENV)/.matplotlib
	@mkdir -p build/curves; set -e; \
	run() { echo "$$ $$*"; status=0; "$$@" > build/curves/last.log 2>&1 || status=$$?; \
	  grep -E "^row " build/curves/last.log || true; echo "exit $$status"; }; \
	{ echo "Datasheet curves, $(CIRCUIT), $(NETLIST) (make curves)"; \
	  echo; run signoff sim benches/records.toml window --corner tt --samples 0; \
	  $(VENV)/bin/python benches/curves.py window build/signoff/records.sim.window/spec/window/tt doc/window.png; \
	  echo; echo "lin at tt from signoff run signoff/latis.toml, $(SIGNOFF_RUN)/lin/tt"; \
	  $(VENV)/bin/python benches/curves.py charge $(SIGNOFF_RUN)/lin/tt/lin.txt doc/charge.png; \
	  echo; run signoff sim signoff/latis.toml noise --corner tt --samples 0 --at cdet=$(subst $(space),$(comma),$(CDET_PF:%=%p)); \
	  $(VENV)/bin/python benches/curves.py enc doc/enc_cdet.png \
	    $(foreach c,$(CDET_PF),$(c)=build/signoff/latis.sim.noise/spec/noise/tt_cdet_$(c)p); \
	  echo; echo "tune at every corner from signoff run signoff/latis.toml, $(SIGNOFF_RUN)/tune/CORNER"; \
	  $(VENV)/bin/python benches/curves.py itune doc/gain_itune.png \
	    $(foreach c,$(CURVE_CORNERS),$(c)=$(SIGNOFF_RUN)/tune/$(c)/tune.txt); \
	} > build/curves/curves.txt; mv build/curves/curves.txt runs/curves.txt

# noise share of each block, then of each shaper node, at tt and ss_hot, recorded under runs/;
# signoff sim exits 1 on a missed row, which is recorded, while a run that wrote no noise file fails
# in noise_split.py
noise-split:
	for corner in tt ss_hot; do \
	  signoff sim signoff/latis.toml noise --corner $$corner --samples 0 > runs/noise_split_$$corner.txt; \
	  $(PYTHON) benches/noise_split.py build/signoff/latis.sim.noise/spec/noise/$$corner >> runs/noise_split_$$corner.txt || exit 1; \
	  $(PYTHON) benches/noise_split.py --nodes build/signoff/latis.sim.noise/spec/noise/$$corner >> runs/noise_split_$$corner.txt || exit 1; \
	done

# least-squares CR-RC4 (tau and delay) of the 30 fC pulse at tt and ss_hot, recorded under runs/
pulse-fit: $(VENV)/.scipy
	@mkdir -p build/pulse_fit; for corner in tt ss_hot; do \
	  command="signoff sim signoff/latis.toml pulse --corner $$corner --samples 0 --out build/pulse_fit/$$corner"; \
	  echo "$$command"; $$command > build/pulse_fit/$$corner.log 2>&1; \
	  { echo "CR-RC4 fit of the 30 fC pulse at $$corner, $(CIRCUIT), $(NETLIST) (make pulse-fit)"; \
	    echo "$$ $$command"; echo; grep -E "^pulse $$corner:" build/pulse_fit/$$corner.log; echo; \
	    $(VENV)/bin/python benches/fit_pulse.py build/pulse_fit/$$corner/spec/pulse/$$corner; } \
	    > runs/pulse_fit_$$corner.tmp || { rm -f runs/pulse_fit_$$corner.tmp; exit 1; }; \
	  mv runs/pulse_fit_$$corner.tmp runs/pulse_fit_$$corner.txt; \
	done

# library and benches of signoff/latis.toml without its rows, for benches/records.toml and
# benches/cells.toml
configs:
	$(PYTHON) benches/configs.py signoff/latis.toml build/configs

# the power bench's twin of the top level, remade after spice/latis.spice changes
supplies:
	$(PYTHON) benches/supplies.py

# every node's swing at 10 and 100 fC, recorded under runs/
swings: configs
	@for corner in $(RECORD_CORNERS); do \
	  command="signoff sim benches/records.toml swings --corner $$corner --samples 0"; \
	  echo "$$command"; \
	  $$command > build/swings_$$corner.log 2>&1 || { cat build/swings_$$corner.log; exit 1; }; \
	  { echo "Node swings at $$corner, $(CIRCUIT), $(NETLIST) (make swings)"; \
	    echo "$$ $$command"; echo; \
	    $(PYTHON) benches/nodes.py swings --table build/signoff/records.sim.swings/spec/swings/$$corner \
	      --cells runs/cells_$$corner.txt; } > runs/swings_$$corner.tmp || { rm -f runs/swings_$$corner.tmp; exit 1; }; \
	  mv runs/swings_$$corner.tmp runs/swings_$$corner.txt; \
	done

# every node's 30 fC amplitude with itune trimmed to 25 and to 40 ns, recorded under runs/
tune-nodes: configs
	@for corner in $(RECORD_CORNERS); do \
	  command="signoff sim benches/records.toml tune_nodes --corner $$corner --samples 0"; \
	  echo "$$command"; \
	  $$command > build/tune_nodes_$$corner.log 2>&1 || { cat build/tune_nodes_$$corner.log; exit 1; }; \
	  { echo "Node amplitudes across the tuning window at $$corner, $(CIRCUIT), $(NETLIST) (make tune-nodes)"; \
	    echo "$$ $$command"; echo; \
	    $(PYTHON) benches/nodes.py tune --table build/signoff/records.sim.tune_nodes/spec/tune_nodes/$$corner; \
	  } > runs/tune_nodes_$$corner.tmp || { rm -f runs/tune_nodes_$$corner.tmp; exit 1; }; \
	  mv runs/tune_nodes_$$corner.tmp runs/tune_nodes_$$corner.txt; \
	done

# lin, noise and the shortest bench of each block at every crossing, recorded under runs/; signoff sim
# judges the locked rows there and exits 1 on a missed row, which is recorded, while a run that
# printed no row fails the target after every record is written; CROSSINGS=NAME runs one corner
crossings:
	@mkdir -p build/crossings; failed=0; \
	for corner in $(CROSSINGS); do \
	  { echo "Crossing $$corner, $(CIRCUIT), $(NETLIST) (make crossings)"; \
	    for bench in $(CROSSING_BENCHES); do \
	      command="signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner/$$bench"; \
	      echo; echo "$$ $$command"; \
	      $$command > build/crossings/$$corner.log 2>&1; status=$$?; \
	      cat build/crossings/$$corner.log; echo "exit $$status"; \
	      grep -Eq "^row [^,]+, (met|missed)" build/crossings/$$corner.log || \
	        { echo "$$corner $$bench: no row judged" >&2; failed=1; }; \
	    done; \
	  } > runs/crossings_$$corner.txt; \
	done; \
	exit $$failed

# the pulse bench's mismatch samples at every sign-off corner, recorded under runs/; signoff sim
# judges the gain and baseline rows over all of them and exits 1 on a missed row, which is recorded,
# while a sample that printed no figure fails in mismatch.py; MISMATCH_CORNERS=NAME runs one corner
MISMATCH_CORNERS := tt ss_hot ss_cold ff_cold
MISMATCH_SAMPLES := 90
mismatch:
	@mkdir -p build/mismatch; for corner in $(MISMATCH_CORNERS); do \
	  command="signoff sim signoff/latis.toml pulse --corner $$corner --samples $(MISMATCH_SAMPLES) --out build/mismatch/$$corner"; \
	  echo "$$command"; $$command > build/mismatch/$$corner.log 2>&1; \
	  { echo "Mismatch at $$corner, $(MISMATCH_SAMPLES) samples of the pulse bench, $(CIRCUIT), $(NETLIST) (make mismatch)"; \
	    echo "$$ $$command"; echo; grep -E "^row " build/mismatch/$$corner.log; echo; \
	    $(PYTHON) benches/mismatch.py build/mismatch/$$corner/spec/pulse; } > runs/mismatch_$$corner.tmp \
	    || { rm -f runs/mismatch_$$corner.tmp; exit 1; }; \
	  mv runs/mismatch_$$corner.tmp runs/mismatch_$$corner.txt; \
	done

# each cell alone at tt and ss_cold, recorded under runs/: the --at lines give gm, output
# conductance, excess noise and 2 % point at 5, 10 and 20 uA of itune; the sections give the
# figures at 10 uA under the node that the cell senses, for make swings; the --samples 30 lines
# give the mismatch spread of every figure; the record is written in a subshell, so a failed run
# exits it and leaves no partial record
CELL_SENSES := gmcopy:d gmcell:na1 gmcell:n2 gmcell:na2 gmcell:xlp2.t4
cells: configs
	@mkdir -p build; for corner in $(RECORD_CORNERS); do \
	  ( echo "Cells at $$corner, $(CIRCUIT), on the schematic (make cells)"; \
	    for cell in gmcell gmcopy; do \
	      command="signoff sim benches/cells.toml cell_$$cell --corner $$corner --samples 0 --at itune=5u,10u,20u"; \
	      echo; echo "$$ $$command"; $$command || exit 1; \
	    done; \
	    for cell in gmcell gmcopy; do \
	      command="signoff sim benches/cells.toml cell_$$cell --corner $$corner --samples 30"; \
	      echo; echo "$$ $$command"; $$command || exit 1; \
	    done; \
	    for cell in gmcell gmcopy; do \
	      signoff sim benches/cells.toml cell_$$cell --corner $$corner --samples 0 > build/cell_$$cell.log 2>&1 || \
	        { cat build/cell_$$cell.log; exit 1; }; \
	      $(PYTHON) benches/cells.py build/signoff/cells.sim.cell_$$cell/spec/cell_$$cell/$$corner \
	        > build/cell_$$cell.figures || exit 1; \
	    done; \
	    echo; echo "Sections below: each node with the figures, at 10 uA itune, of the cell that senses it ($(CELL_SENSES))"; \
	    for pair in $(CELL_SENSES); do \
	      echo; echo "[$${pair#*:}]"; \
	      cat build/cell_$${pair%%:*}.figures; \
	    done; \
	  ) > runs/cells_$$corner.tmp || { rm -f runs/cells_$$corner.tmp; exit 1; }; \
	  mv runs/cells_$$corner.tmp runs/cells_$$corner.txt; \
	done

# pile-up of two 30 fC charges and the linearity from 1 to 200 fC of either sign, from the model with
# its parameters from block runs at tt, each with one transistor check point, recorded under runs/
MODEL_RECORD_HEAD_pileup := Pile-up of two 30 fC charges 50 to 1000 ns apart at tt: the second peak against a lone one
MODEL_RECORD_HEAD_linearity := Linearity from 1 to 200 fC of either sign at tt: amplitude and deviation from the line
pileup linearity: configs $(VENV)/.scipy
	@mkdir -p build; command="signoff sim benches/records.toml model_$@ --corner tt --samples 0"; \
	echo "$$command"; \
	$$command > build/model_$@.log 2>&1 || { cat build/model_$@.log; exit 1; }; \
	{ echo "$(MODEL_RECORD_HEAD_$@), from the real-number model (make $@)"; \
	  echo "Model parameters from block runs at tt of the $(CIRCUIT), $(NETLIST)"; \
	  echo "Check point from the transistor channel, $(NETLIST)"; \
	  echo "$$ $$command"; echo; \
	  cat build/signoff/records.sim.model_$@/spec/model_$@/tt/$@.txt; \
	} > runs/$@_tt.tmp || { rm -f runs/$@_tt.tmp; exit 1; }; \
	mv runs/$@_tt.tmp runs/$@_tt.txt

# figures of one cell run, e.g. make cell-figures CELL_RUN=build/signoff/NAME.sim.BENCH/spec/BENCH/tt
cell-figures:
	@test -n "$(CELL_RUN)" || { echo "usage: make cell-figures CELL_RUN=FOLDER" >&2; exit 2; }
	$(PYTHON) benches/cells.py $(CELL_RUN)

clean:
	rm -rf build
