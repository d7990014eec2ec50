# The lane's bisection at ss moved a threshold by 1.2 mV with the solver

**Seen.** At ss the lane's threshold search put w0k2, at code 0, at -0.25 mV
under the Sparse solver and at +0.91 mV under KLU, with the same codes and the
same prediction (-0.16 mV). Way 0's upper eye half moved from 59.60 to 58.41 mV
and the model's disagreement with the lane from 11.47 to 13.40 %; the margin and
every other threshold moved by a few tenths of a millivolt at most.

**Cause.** The first trial, at the prediction, decided 1 under Sparse and 0 under
KLU, and each bisection then kept to its own side. At ss a comparator's decisions
near its threshold interleave over about 0.6 mV, since it remembers its previous
trial (notes/search-interleave-at-ss.md), and a bisection that starts on one side
approaches the threshold through other previous decisions than one that starts on
the other.

**Fix.** None made with the solver change. A threshold from the bisection carries
about a millivolt of this spread at ss; the grid search, which widens its band
over interleaved decisions, would show it as such.
