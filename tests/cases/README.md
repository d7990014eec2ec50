Test inputs that the project writes itself go here.

| file | what it is |
|---|---|
| `bank_tt.json` | The bank model at typical figures, as `ModelParams.from_json` reads it. Every way has the cursors h-1 to h5 of 2.3, 79.7, -16.1, -4.1, 1.8, 1.7 and 1.3 mV. The front end's offset is -0.7 mV, the LSB 3.35 mV, the noise 3.0 mV rms (the comparator and the CTLE at tt, the model bench) and the settling 1 ns. The working short leaks 0.0047 of the signal, 0.5 mV of the full swing of 107 mV. The offsets were drawn once at sigma 15 mV from NumPy's `default_rng(7)` and rounded to 10 uV. |
| `logic_cases.json` | The logic bench's cases: for each, its seed, parameter file, far end during and after calibration, input short, the changes it makes to the parameters and what it checks. |
