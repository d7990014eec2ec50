# A bank deck's operating point failed on KLU at ff

**Seen.** With rx_bias's dV made to rise faster than vdd, the `dac` bench stopped at
ff in its reach run: "Transient op failed, timestep too small", with source
stepping failed and the trouble at ibias. The same deck cut to 20 ps converged in
2.4 s with `rshunt=1e8`, and in 4.8 s with `.options sparse` in place of `klu`.

**Cause.** Not found further: the operating point of twenty DACs on one bias at ff
is a hard start, and KLU's pivoting lost it where ngspice's sparse solver did not.

**Fix.** `spicerun.run` runs a deck whose operating point fails on KLU once more on
the sparse solver, its CPU counted with the first try, and raises on anything else
(model/spicerun.py, tests/test_spicerun.py). The shunt stays at 1 Gohm.
