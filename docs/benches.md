# Benches: rules carried into their descriptions

No bench is written yet (hoglet:unbuilt:benches). The plan's bench table (architecture, section 3)
stands; these rules from the second review of the plan (issue 6) are part of the benches' and the
sizing tool's description, and each is listed on signoff/pending until it is built.

| part | rule | case |
|---|---|---|
| charge bench | besides UP (DN) leading by tphase, apply phase errors of +0.1, -0.1, +0.2 and -0.2 ns at vlo, mid and vhi; each net-charge step, less the no-error net charge, lies within 20 % of iref x error. A pump with a dead zone shorter than tphase then fails | 1 |
| charge bench | settling: run a fixed count of cycles; from the last three cycles' net charges q1, q2, q3 take d1 = q2 - q1, d2 = q3 - q2 and r = d2 / d1; the drift still to come, d2 r / (1 - r) for 0 <= r < 1, must be under 0.1 fC, or the run fails. r >= 1 (no decay seen) fails | 3 |
| sizing | choose tpulse so that abs(qnet) + 3 sigma(mismatch) iref tpulse <= 3 fC at tt, ss_cold and ff_cold, with sigma the predicted mismatch sigma | 2 |
| charge bench, Monte Carlo | a fixed-seed Monte Carlo run of the charge bench confirms the sizing rule above | 2 |
