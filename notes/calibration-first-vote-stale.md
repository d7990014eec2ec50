# The first vote of a comparator read the one before it

**Seen.** The first run of the lean logic on the bank model at tt: comparators 0
to 9 calibrated within a level of their ideal zeros, and comparator 10, the first
of way 2, searched from +0 straight to +32 and ended in FAIL INPUT_NOT_QUIET.

**Cause.** The engine registers the present comparator's eight firings a word
after it selects them. Its first vote at +0 needs no write, and way 2 had settled
long before, so the vote was taken in the first word after the switch, on
comparator 9's firings. Within a way the write of the last zero held the vote back
until its load, which hid it.

**Fix.** `offset_cal` takes no vote in the word after it moves to the next
comparator.
