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
| Part state | powered up, READY high before the first measurement, whatever it converted before |
| Estimator | mean of 1024 output codes, each code read as a level (code - 2) / 2, triangle-weighted for the span check |

## Gain measurement at one code

1. Drive TRIM[3:0] with the code.
2. Apply +0.8 V, discard 64 codes, and average the next 1024.
3. Apply -0.8 V, discard 64 codes, and average the next 1024.
4. The gain is the difference of the two means divided by 1.6, and the gain error is the gain less one,
   in percent.

The 64 discarded codes let the loop forget the previous input. On the model (nominal blocks at 85 C,
60 noise seeds, run once outside CI) the mean without them reads the gain 0.095 % low. With them it
reads 0.015 % low, with a scatter of 0.018 % (one sigma) from seed to seed.

## Span estimate

The span check runs the gain measurement above at codes 0 and 15, but weights the 1024 levels of
each record by a triangle, w_n = min(n + 1, 1024 - n) for n = 0 to 1023, and divides by the sum of the weights
(262,656). A plain mean of a second-order loop's codes carries the change of the first integrator's
state across its window. In the ideal loop without noise this moved single 1024-code means at +-80 %
of full scale by up to 0.05 % of full scale (0.024 % sigma over 4,000 means from converted states,
run once outside CI), so a span from four plain means scatters by about 0.03 % with the state that
the part was left in. The triangle is two running means in cascade, which cancel that term to first
order, so what remains falls with the square of the window's length.

We trimmed good parts and parts with TRIM[0] stuck after each had converted a DC input drawn within
+-80 % of full scale for 0 to 199 samples, each trim with its own noise:

| Parts | Trims | Span read | Scatter (one sigma) | Run |
|---|---|---|---|---|
| the five mismatch samples at each of the four corners | 200 each | 2.9922 to 3.0062 % | 0.0012 to 0.0016 % | model bench in the CI run of 5f7ab7c, the range read from its trims run again by hand on that run's block figures |
| nominal blocks at 85 C, own errors spread over +-0.5 %, comparator offsets of 7.4 mV sigma | 2,000 | 2.9972 to 3.0028 % | 0.0009 % | model, run once outside CI |
| nominal blocks at 85 C, own errors over +-0.5 %, TRIM[0] stuck low | 300 | 2.8006 to 2.8053 % | 0.0009 % | model, run once outside CI |
| the same, TRIM[0] stuck high | 300 | 2.7949 to 2.7995 % | 0.0009 % | model, run once outside CI |

A good part therefore lies about 60 sigma or more inside the 0.1 % window, and a part with TRIM[0]
stuck over 100 sigma outside it. No good part was rejected in these runs.

## Steps

1. **Trim pins.** Measure the gain at codes 0 and 15 with triangle-weighted means (Span estimate).
   Their difference, divided by their mean gain, must be 3.0 % within 0.1 %. Otherwise reject the
   part as "trim span". A pin stuck high or low shortens the span by 0.2 %, 0.4 %, 0.8 % or 1.6 %
   (TRIM[0] to TRIM[3]), so every stuck pin fails here.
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
check the triangle mean against known answers, and the estimators refuse a short, empty or
non-finite record. They
cover every trim pin stuck high and stuck low, whose span must read within 0.02 % of its
3.0 % less the pin's step, the TRIM[3] case above, good parts with own errors
from -1.0 % to +1.2 % (which must pass), and good parts at -2.0 % and +2.3 % (which must be rejected).
Parts 0.05 % below a tie between two codes must get the code of their own error, which fails if code
8's +0.1 % is left in the reading. Near the ends of the reach, parts at +1.70 % and -1.65 % must pass
and parts at +1.85 % and -1.80 % must be rejected. A good part trimmed 60 times, each after a random
DC input converted for 0 to 199 samples, must pass every time with a span scatter under 0.005 % and
every span within 0.02 % of 3.0 %.

The model bench trims each mismatch sample at each corner once from reset and 200 more times from
such converted states, and the project row trim_rejects counts the trims that reject a good part,
against a limit of zero.
