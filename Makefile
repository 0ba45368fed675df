# latis: benches, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pulse noise-split bench-times clean

test: unit signoff bench-times
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# elapsed time of each bench at tt in the last sign-off run, from its run folder
bench-times:
	@echo "== bench time at tt (s)"
	@for dir in build/signoff/latis/spec/*/tt; do \
	  test -f $$dir/run.log || { echo "$$dir: no run.log"; exit 1; }; \
	  echo "$$(basename $$(dirname $$dir)) $$(( $$(stat -c %Y $$dir/run.log) - $$(stat -c %Y $$dir/run.sp) ))"; \
	done

# the channel at typical: 30 fC pulse figures and doc/pulse.png
pulse:
	-signoff sim signoff/latis.toml pulse --corner tt --samples 0
	$(PYTHON) benches/plot_pulse.py build/signoff/latis.sim.pulse/spec/pulse/tt/pulse_wave.txt doc/pulse.png

# noise share of each block at tt and ss_hot, recorded under runs/; signoff sim exits 1 on a missed
# row, which is recorded, while a run that wrote no noise file fails in noise_split.py
noise-split:
	for corner in tt ss_hot; do \
	  signoff sim signoff/latis.toml noise --corner $$corner --samples 0 > runs/noise_split_$$corner.txt; \
	  $(PYTHON) benches/noise_split.py build/signoff/latis.sim.noise/spec/noise/$$corner >> runs/noise_split_$$corner.txt || exit 1; \
	done

clean:
	rm -rf build
