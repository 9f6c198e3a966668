# Test data of okameas

- `rc.cir`: a tiny RC deck (1 kohm, 1 pF) that writes one operating-point, one AC (3 points,
  2.40 to 2.50 GHz) and one linearized transient plot (5 points) into each raw file.
- `rc_ascii.raw`, `rc_binary.raw`: written by ngspice-45 from `rc.cir` (`cd tests/data &&
  ngspice -b rc.cir`), ASCII and binary, with `set appendwrite`. The reader's tests read them
  and also rerun the deck in a temporary folder to check that ngspice still writes the same layout.

The sparams tests make their raw files at run time (okameas.synth, and an ngspice deck
generated in tests/test_measure.py); none is stored here.
