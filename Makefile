# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off the padprobe channel
# ----------------------------------------------------------------------------

CONFIG  := signoff/padprobe.toml
CORNER  ?= typical
PYTHON  ?= python3

.PHONY: all tone test signoff bench startup trim_sweep overload ripple mismatch crossed layout ci clean

all: test

# main job: the channel at one corner on the water-fit element
tone:
	signoff sim $(CONFIG) channel_water --corner $(CORNER)
	$(PYTHON) scripts/tone_spectrum.py build/signoff/padprobe.sim.channel_water/spec/channel_water/$(CORNER) build/tone_spectrum_$(CORNER).png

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

# the tone around the in-deck trim, Cc one code either way, Rc two codes either way
trim_sweep:
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_cc_$(CORNER).txt --at ccoffset=-1,1
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_rc_$(CORNER).txt --at rcoffset=-2,2

# burst 6 dB above full scale, then idle: recovery in cycles
overload:
	$(PYTHON) scripts/record_run.py channel_overload $(CORNER) doc/runs/channel_overload_$(CORNER).txt

# idle channel with 1 mV at 5 MHz on the supply
ripple:
	$(PYTHON) scripts/record_run.py channel_ripple $(CORNER) doc/runs/channel_ripple_$(CORNER).txt

# the tone bench with three fixed-seed mismatch samples
mismatch:
	$(PYTHON) scripts/record_run.py channel_tone typical doc/runs/channel_tone_mismatch.txt --samples 3

# block benches at the crossed corners, recorded in doc/runs
crossed:
	$(PYTHON) scripts/crossed_corners.py

# the compensation array's GDS, drawn with the klayout module of $PYTHON_EXE
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/compensation_array.py build/gds/compensation_array.gds

ci:
	bash .ci/run

clean:
	rm -rf build
