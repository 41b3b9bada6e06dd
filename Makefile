# Receive lane: make check runs what CI runs.

PYTHON ?= python3
CONFIG := signoff/rxlane.toml

.PHONY: check test signoff lane blocks channel tables phase-sweep clean

check: test signoff

test:
	$(PYTHON) -m pytest -q

# Whole sign-off run, then the open items. Only SIGNOFF PASS is signed off.
signoff:
	signoff lock
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Typical lane through signoff, with the TIA eye plot
lane:
	RXLANE_PLOTS=$(CURDIR)/doc/plots signoff sim $(CONFIG) lane --corner tt

blocks:
	signoff sim $(CONFIG) blocks --corner tt

channel:
	$(PYTHON) channel/fit_channel.py --plot doc/plots/channel_loss.png

tables:
	$(PYTHON) sizing/gmid.py tt

# Lane phase against the model's pick, +-100 ps at typical; the result is recorded in doc/records/
phase-sweep:
	$(PYTHON) -m rxlane.phase_sweep tt doc/records/phase_sweep_tt.txt

clean:
	rm -rf build
