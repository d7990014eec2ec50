# The bank check compared against bounds four times too wide

**Seen.** The first lean logic, on the bank model at tt, calibrated every
comparator within a level of its ideal zero and then ended in FAIL
INPUT_NOT_QUIET_WAY naming the bank (index 31), whose mean lay 1.25 levels from
the middle.

**Cause.** The bounds were written with the bank's comparator count times the way
count, 80, where the count of comparators, 20, was meant: the middle came out at
four times its level, and the way bound four times too loose.

**Fix.** `offset_cal`'s bounds use the 20 comparators: a way's sum times four less
the bank's sum within 20 x 8 levels, twice the bank's sum within 40 x 6 levels
of 20 x 127.
