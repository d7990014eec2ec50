# The lone 0 after 32 ones saw a level that had not settled

**Seen.** The front end's two pulse responses, a lone 1 in a run of 0s and a
lone 0 in a run of 1s, disagreed by up to 1.3 mV in their cursors at tt, and
their mean put the main cursor's peak 1 ps away from the lone 1's. The front end
is symmetric, so the two should agree.

**Cause.** Both pulses came from one transient. The lone 0 was measured against
the level at the end of the pattern, 32 ones after the lone 1, and that level was
still 1.4 mV short of its DC value: the channel's skin-effect tail and the CTLE's
low zero settle slowly. A shorter pattern moved the cursors by 0.5 to 1 mV.

**Fix.** Each polarity has its own deck that starts from its DC operating point
with the settled level already in place, two bits before the lone bit
(`model/characterise.py`, `frontend_pulses`). The two responses now agree to a
few microvolts, and the pulse is kept to cursor 40, which leaves about 0.9 mV
of slow tail out of the model.
