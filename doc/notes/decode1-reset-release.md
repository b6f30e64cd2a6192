# decode1: the forced bit was lost when RSTB rose at the CLK fall

## Symptom

With the controller co-simulated, RSTB rises about 0.7 ns after the falling edge of CLK. decode1's reset hold then opened in the same p2, so the first transfer after release used the comparator's bit from the last reset clock, a decision on v2 = VCM, instead of the forced VREFN. reset_release showed it at ss_1v62_m40 for releases 0.3, 0.6 and 2 ns after the CLK fall, and only a release 8 ns or more after the fall kept the bit forced. The benches of normal operation release RSTB 2 ns after the fall, so they had the same fault, hidden because the tie resolved low in every simulated run.

## Cause

The hold was one latch, transparent while p1d is high. p1d falls 2.3 to 4.3 ns after the CLK fall (ff_1v98_85 to ss_1v62_m40), so a release in the first nanoseconds of p2 passed straight through it.

## Fix

- A master latch, transparent in p2d, now feeds the old latch, transparent in p1d. The pair acts as a flip-flop on the start of p1, so a release anywhere in p2 reaches the hold at the next p1, and the p2 of release keeps the forced bit.
- reset_release (in `signoff/hibmon_cases.toml`) holds the comparator's bit high and releases RSTB 0.3, 0.6, 2, 8 and 100 ns after the CLK fall. It counts every case in which the bit is not forced in the p2 of release or is still forced in the p2 after it. With the fix it reads 0 at all five corners.
- The master latch's nodes were first left without the wire loads that every other node of decode1 carries. They now have them in the same style: 1 fF on p2db, master and masterb, and 0.5 fF on the keeper nodes h9n and h9p (commit 002c596). `signoff sim signoff/hibmon_cases.toml reset_release --corner ss_1v62_m40` reads 0 cases before (commit af6423d) and after, and decode_step at ss_1v62_m40 reads 0.419 % before and after (0.41908 and 0.41892 %).
