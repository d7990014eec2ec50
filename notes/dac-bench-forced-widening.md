# A forced carry search that missed its bracket stopped the dac bench

**Seen.** With the carries' half-width cut from 8 to 4 mV (a trial on 6a38992), ss's
±62/63 searches reached their brackets' ends and were searched again over the whole
±320 mV bracket; the bench then stopped: "w0k0 decided 0 in trial 1, forced to 1
(25 mV past its level)".

**Cause.** The widened search kept the carry's history, so each searched trial
followed one forced 25 mV past its level. Over ±320 mV the first levels lie far
from the threshold, and 25 mV cannot force a decision there. The 8 mV half-width
had never sent a forced search to the whole bracket, so the path had not run. The
narrow bracket itself failed because the plain ±63 that place the carries read up
to 3.5 mV off the forced ones at ss (the comparator's memory).

**Fix.** A widened search is plain (model/dac.py, `Measurement.search`; tested in
tests/test_dac.py): it only has to find a threshold that lay far off, and the
bench prints each one. The half-width stays 8 mV.
