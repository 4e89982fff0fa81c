# KILAR
PYTHON ?= python3
CONFIG = signoff/kilar.toml
RUN = build/signoff/kilar.sim.receiver/spec/receiver/typical

.PHONY: sim corners test pytest signoff stimuli

# Receiver at typical, decoded bits against the sent ones
sim:
	signoff sim $(CONFIG) receiver --corner typical
	$(PYTHON) -m kilar.bits $(RUN)/receiver.dat tests/cases/prbs7_103.bits

# Every bench at every corner, with the mismatch run of the front end
corners: signoff

# Regenerate the committed stimuli
stimuli:
	$(PYTHON) -m kilar.stimulus

# Measurement tests, then the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
