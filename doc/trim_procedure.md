# Gain trim procedure

HOULA's gain is set by the ratio of the input capacitor to the DAC capacitor and by the DAC level,
which four static pins (TRIM[3:0]) choose among sixteen string taps. Code k scales the gain by
1 + g_k, with g_k = -1.5 % + 0.2 % k, so code 8 (+0.1 %) is the untrimmed part. The procedure below
finds the code that brings the part's gain error within 0.25 % of full scale, and rejects a part
that it can't trim or whose trim pins don't work. It is written as trim/procedure.py, which runs the
same steps on the behavioural model.

## Set-up

| Item | Setting |
|---|---|
| Supply, reference, bias, clock | as in normal operation, 10.24 MHz clock |
| Input | DC, differential, +0.8 V and -0.8 V (80 % of full scale), 0.9 V common mode, 1 kOhm source |
| Part state | powered up, READY high before the first measurement |
| Estimator | mean of 1024 output codes, each code read as a level (code - 2) / 2 |

## Gain measurement at one code

1. Drive TRIM[3:0] with the code.
2. Apply +0.8 V, discard 64 codes, and average the next 1024.
3. Apply -0.8 V, discard 64 codes, and average the next 1024.
4. The gain is the difference of the two means divided by 1.6, and the gain error is the gain less one,
   in percent.

The 64 discarded codes let the loop forget the previous input. On the model (nominal blocks at 85 C,
60 noise seeds, run once outside CI) the mean without them reads the gain 0.095 % low. With them it
reads 0.015 % low, with a scatter of 0.018 % (one sigma) from seed to seed.

## Steps

1. **Trim pins.** Measure the gain at codes 0 and 15. Their difference, divided by their mean gain,
   must be 3.0 % within 0.1 %. Otherwise reject the part as "trim span". A pin stuck high or low
   shortens the span by 0.2 %, 0.4 %, 0.8 % or 1.6 % (TRIM[0] to TRIM[3]), so every stuck pin fails
   here.
2. **Gain error.** Measure the gain error at code 8 and remove code 8's own +0.1 % to get the part's
   own error.
3. **Code.** Pick the code whose step best cancels the own error: the k that minimizes
   |(1 + own)(1 + g_k) - 1|.
4. **Remeasure.** Measure the gain error at the chosen code. Reject the part as "trimmed gain error" if
   its magnitude exceeds 0.25 %. Otherwise program the code.

The end codes set the reach. At code 0 (-1.5 %) the trimmed error stays within 0.25 % up to an own
error of 1.0025 / 0.985 - 1 = +1.78 %, and at code 15 (+1.5 %) down to 0.9975 / 1.015 - 1 = -1.72 %.
Step 4 rejects a part beyond that reach. Because of the estimator's scatter, a part within a few
hundredths of a percent of either end can fall either way.

## Why the span is checked first

A part with TRIM[3] stuck low and an own error of -0.5 % reads -2.0 % at code 8, because it applies
code 0. The nearest correction is code 15, which the part applies as code 7, and the gain moves by
the +1.4 % that the tester expects. A check of the move alone passes, and the part ships at -0.6 %.
The span check rejects it in step 1, and step 4 would reject it anyway.

## Tests

The procedure's tests (tests/test_trim.py) run it on the model with the kT/C noise of 85 C. They
cover every trim pin stuck high and stuck low, the TRIM[3] case above, good parts with own errors
from -1.0 % to +1.2 % (which must pass), and good parts at -2.0 % and +2.3 % (which must be rejected).
Parts 0.05 % below a tie between two codes must get the code of their own error, which fails if code
8's +0.1 % is left in the reading. Near the ends of the reach, parts at +1.70 % and -1.65 % must pass
and parts at +1.85 % and -1.80 % must be rejected.
