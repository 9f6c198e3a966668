# Test cases

Inputs that the project writes for its own tests. Files taken from elsewhere go in tests/fixtures/
(none so far).

- `rc.cir` is a small RC deck (1 kohm, 1 pF) that writes one operating-point, one AC (3 points,
  2.40 to 2.50 GHz) and one linearized transient plot (5 points) into two raw files, ASCII and
  binary, with `set appendwrite`. tests/test_rawfile.py runs it with the ngspice on PATH in a
  scratch folder and reads what ngspice wrote, so no raw file is stored here.
- The sparams tests make their raw files at run time too (okameas.synth, and an ngspice deck
  written by tests/test_measure.py).
