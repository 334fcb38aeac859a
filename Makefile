# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off the padprobe channel
# ----------------------------------------------------------------------------

CONFIG  := signoff/padprobe.toml
CORNER  ?= typical
PYTHON  ?= python3

.PHONY: all tone test signoff bench startup ci clean

all: test

# main job: the channel at one corner on the water-fit element
tone:
	signoff sim $(CONFIG) channel_tone --corner $(CORNER)
	$(PYTHON) scripts/tone_spectrum.py build/signoff/padprobe.sim.channel_tone/spec/channel_tone/$(CORNER) build/tone_spectrum_$(CORNER).png

# one bench at one corner, for example make bench BENCH=ota1_loop
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# supply ramp and step, about four hours of one core, recorded in doc/runs
startup:
	$(PYTHON) scripts/record_run.py channel_startup $(CORNER) doc/runs/channel_startup_$(CORNER).txt

ci:
	bash .ci/run

clean:
	rm -rf build
