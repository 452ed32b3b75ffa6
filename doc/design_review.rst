Design review
=============

The plan of the pump was reviewed once before any work was filed ("Hoglet: design review of the
plan"), by reading and by small ngspice probes on SKY130 test circuits, and a second time after the
first sizing (the second review, three cases). Each finding is listed below with the case that
fails, how much it matters, what was done and what covers it in the project today. "Not built
yet" means no test or run covers it; the missing part stands on signoff/pending.

Severity is high where a binding row of the specification fails without the fix, medium where a
row can pass for the wrong reason or a figure goes unchecked, and low where only time, cost or a
record is at stake.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With the cascode gates biased, the leak bench at tt and 85 C gave 12.4 nA at 0.35 V and
       15.8 nA at 1.45 V for each 1 mV of buffer offset, against a 1 nA limit.
     - high (the leakage row fails at every corner)
     - The off side's cascode gate is switched to its rail (MGPU, MGND in hoglet/pump.py).
     - tests/test_pump.py; the leak bench at every corner at 85 C (leakage row, on the schematic
       until the layout exists).
   * - O2
     - Equal 2 ns pulses at 10 uA gave net charge of -6.3, -2.9 and +6.4 fC at 0.35, 0.9 and
       1.45 V: the swing of nodes A and B is lost at OUT and moves with V(OUT).
     - high (net_charge fails at the window ends)
     - The turn-on charge is modelled in hoglet/physics.py and the design cancels it (the turn-on
       study); the charge bench prints each side alone.
     - tests/test_physics_ngspice.py (turn-on charge of a drain node against a transient, both
       kits); the net_charge row; doc/turn-on-study.md. check-prediction is not built yet.
   * - O3
     - A 30-sample sigma has about 13 % sampling error, so a right prediction misses a 15 % bar
       about a quarter of the time, and the sigma was run at tt only.
     - medium (the proof can pass or fail by chance)
     - The proof uses 60 samples and prints the sampling band; the row runs 30 seeds at tt,
       ss_cold and ff_cold; sizing aims at 1.2 %.
     - The mismatch_sigma row (locked limits); tests/test_mismatch.py (Pelgrom fit against a
       30-mirror Monte Carlo with its band). The 60-sample proof is not built yet.
   * - O4
     - With current into OUT positive, the down current printed about -10 uA and failed
       9-11 uA at every corner; a signed up-minus-down mismatch read about 200 %.
     - high (two rows fail on a sign)
     - Every _ua figure is a magnitude; mismatch is (abs(Iup) - abs(Idn)) / mean.
     - tests/test_benches.py: iout and charge on an ideal pump with unequal currents in both
       orders.
   * - O5
     - CI ended at the open list, so a committed datasheet could keep an older run's figures.
     - low (a record goes stale, no row changes)
     - make datasheet after each signoff run, make check-datasheet in CI.
     - Not built yet (hoglet:unbuilt:datasheet).
   * - L1
     - 33-43 nA at 1 mV of offset over all five process corners at 85 C; a rail-switched 60/1
       cascode must rebuild about 80 fC of channel charge at each turn-on.
     - high (leakage at every corner; the remedy costs turn-on charge)
     - As O1; the cascodes are kept small and VBPC and VBNC decoupled.
     - The leak and charge benches in sign-off (schematic); the turn-on study's probe reads GPC.
   * - L2
     - A test stack with 2 ns pulses gave under 0.03 fC from the up side, and net charge of
       0.03 fC at mid-window passed a pump with a dead zone.
     - high (net_charge passes a pump that does not pump)
     - The phase_gain row; tpulse is the design's choice, recorded in its description.
     - The phase_gain row (charge bench) and the project's phase_gain_small row (charge_small
       bench). The sized schematic is such a pump today: 87 to 95 % phase-gain error.
   * - L3
     - The cascode_min_length fault moved current_window from 0.10 % to 1.4 % in one probe
       (limit 5 %) and from 4 % to 17 % in another.
     - medium (a planted fault may pass unseen)
     - Sizing predicts each fault's effect; a fault not caught is listed, and the design is
       never weakened to catch it.
     - designs/sky130/sizing.json (cascode_min_length predicted at 3.0 %, not caught). The
       faults are not planted yet.
   * - B1
     - With ideal bias and buffer, SP 20/0.15, MP 80/2 and MPC 40/1 delivered 0.007 fC of an ideal
       29 fC in a 2 ns pulse at 0.9 V: node A never slewed.
     - high (phase_gain and net_charge)
     - The turn-on charge budget, the pre-charge study, per-side charges, the phase_gain row.
     - doc/turn-on-study.md (attempts 1 and 2); qup_mid_fc and qdn_mid_fc of the charge bench. The
       finding still holds on the sized schematic.
   * - B2
     - 23 nA per mV of offset at 1.45 V with the cascodes biased; switching gates of about
       0.3 pF through 1 V at 4.6 MHz costs about 1.4 uA per side.
     - medium (leakage, and the supply-current stretch row)
     - Cascode gates to the rails (O1); the switched gates counted in decoupling, turn-on time
       and supply current.
     - The leak bench; idd_avg_ua of the charge bench (14.6 to 15.7 uA over the corners).
   * - B3
     - A 1 ns step gave -9.2 fC where 10 ps gave -3.42 fC; 10 ps steps cost about 60 minutes on
       SG13G2 alone.
     - medium (net_charge read wrong, or CI too slow)
     - Maximum step tedge (100 ps), one comparison at tt against 10 ps within 0.2 fC.
     - The step record in doc/benches.md (within 0.2 fC at two points at tt).
   * - B4
     - 3 minutes of tables and 20 of sign-off per kit on 8 cores came to about 186 minutes on 2
       cores, and several lines had no budget.
     - low (CI time only)
     - Budgets in CPU-minutes and run counts; one table deck per kit, device and temperature;
       the sweep apart from the lookup.
     - .ci/run prints its wall and CPU time; tests/test_tables.py; doc/kits.md (table CPU time).
   * - B5
     - At gm/ID near 16 a 1.2 % sigma needs about 960 um2 of matched gate on SKY130 before
       dummies, rings and decoupling, and the area line had no parts.
     - medium (the area row)
     - Area per line in sizing.json; sizing aims at 1.2 %.
     - designs/sky130/sizing.json (9821 um2 predicted, over the 6000 um2 row); signoff prints
       chargepump.area_um2 of the drawn block (14910 um2, doc/layout.md).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a 0.65 ns turn-on and tpulse 0.5 ns, errors under 0.15 ns give no charge while the
       1 ns step of phase_gain reads only 15 % short, so phase_gain passes a dead zone.
     - high (a dead zone passes sign-off)
     - benches/charge_small.sp applies 0.1 and 0.2 ns either way; the project's row
       phase_gain_small holds each step within 20 %.
     - tests/test_benches.py (an ideal pump with the case's turn-on passes phase_gain and fails
       phase_gain_small); the phase_gain_small row.
   * - 2
     - Net charge is held to 3 fC with nominal devices only: at tpulse 10 ns a 1.5 % sigma adds
       1.5 fC per sigma.
     - high (net_charge fails in silicon for long pulses)
     - Sizing applies abs(qnet) + 3 sigma iref tpulse <= 3 fC when it picks tpulse.
     - The goal net_charge_with_mismatch_fc in signoff (worst net charge plus three sigma of the
       mismatch charge, 2.98 fC against 3 fC on the schematic). No Monte Carlo of the charge bench
       yet: hoglet:miss:review/net_charge_mismatch.
   * - 3
     - Two cycles within 0.1 fC bound the drift per cycle, not the drift to come: a 3.2 us node
       still rising 0.1 fC a cycle at 2.0 fC ends near 3.4 fC.
     - medium (net_charge read before it settles)
     - The charge bench prints the drift to come from its last three cycles; the project's row
       charge_settled holds it under 0.1 fC.
     - tests/test_benches.py (an ideal pump drifting with 3.2 us); the charge_settled row.

Review of the first landing
---------------------------

Found by trying the project as a new user would, on a clean clone of ba7f1b5, and by probes on
copies of its netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The open list held whole checks (chargepump_sky130:spec), so a met row that regressed, such
       as mismatch_sigma on the schematic at 1.40 % of 1.5 %, still gave a green CI.
     - medium (a met row can regress unseen)
     - signoff/pending lists items (NAME:spec:ITEM) with their figures; met items gate CI.
     - Every signoff run in CI. A scratch copy with MN widened to 21.6 um failed the run on
       pump_current_down/schematic (12.44 uA) and mismatch_window/schematic (22.4 %).
   * - F2
     - The iout bench took Iup from one pump and Idn from another, so each Monte Carlo sample
       carried a second input mirror: 1.23 % against 0.94 % for one pump at tt (30 samples).
     - medium (mismatch_sigma read a circuit that does not exist)
     - One pump, run with UP on and then DN on (alterparam, reset), read on one grid.
     - tests/test_benches.py (one instance, unequal currents in both orders); doc/benches.md
       (both forms on the nominal pump agree within 0.0004 points).
   * - F3
     - At the default tolerances net charge moved by 0.5 fC with the deck's make-up, a small step by
       22 points, and the drift row read 999 or passed by chance.
     - high (net_charge, phase_gain_small and charge_settled read the solver)
     - The charge and charge_small decks run at reltol 1e-5, within 0.004 fC and 0.51 points of
       1e-6.
     - doc/benches.md (tolerance table at tt and ss_cold).
   * - F4
     - A Monte Carlo sample at ff_cold (seed 20261220) rested with its bias dead: the loop MBPS,
       VBNC, MNCR, VBP held a zero-current state, and the ideal reference drove IBIAS to 48.8 V.
       With a reference that cannot pull IBIAS above VDD the committed pump never started at tt.
     - high (a pump that does not start fails every row)
     - The cascode biases are fed forward from IBIAS: MBPS is the VBPC diode's twin, gate on
       VBPC, so no bias loop has a zero-current state.
     - The powerup bench and the project's rows startup (every corner) and startup_mismatch (30
       samples at tt, ss_cold and ff_cold); `signoff run --seed 20261220` with no dead sample.

Review of the turn-on plan
--------------------------

One review pass, given only the requirements and the first version of doc/turn-on-plan.md, worked
cases through it in hand calculations and with ngspice test circuits of the plan's devices with
ideal bias sources (SKY130 at all six corners, SG13G2 at tt, ss_cold and ff_cold; no project bench,
no extracted netlist). Sizes the plan did not give were guessed for the probes. The plan now carries
each fix; "the turn-on issue" is the next issue, which builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - PS rests 0.264 V below VDD and takes 1.15 ns to settle through a 3.36 um SP, so the up side
       gave 4.6 of 20 fC at tt and net charge was -11.9 to -17.1 fC at every corner.
     - high (net_charge and phase_gain at every corner)
     - SP (and SN) sized so Ron x Cgs of the source is under 0.15 ns, with its own driver.
     - benches/turn_on.sp prints each side's time to 90 % of iref (t90_up_ns 1.18 at tt, `make
       study`); tests/test_sizing.py holds Ron x Cgs at 0.15 ns.
   * - P2
     - With the replica's own nodes as AR and BR, AR fell from 1.60 V to 0.96 V at vlo inside the
       window and both sides gave 0 to 3.9 fC; net charge read -0.7 to -3.9 fC for the wrong
       reason.
     - high (net_charge and phase_gain once AR and BR are real)
     - Reservoir capacitors on AR and BR sized from the droop budget, and a compensation
       capacitor CQ for the part left linear in OUT.
     - Built: ARS and BRS with keepers outside the replica (tests/test_pump.py). The charge bench at
       every corner through the net_charge row; the turn_on bench prints the droop and A's gap.
   * - P3
     - MGNN drives 0.41 uA/um at ss_cold (not 1.3), so GNC is still 10 mV short 1.8 ns after the
       edge; with a wider SP, five of six corners still missed 3 fC (-5.4 fC at sf_hot).
     - high (net_charge at several corners)
     - VBNC about 60 mV lower (MNC at gm/ID 20), MGNN about 5 um, sides matched at ss_cold and
       ff_cold.
     - The phase_gain_small row at every corner (15.9 % at ss_cold, attempt 3); the turn_on bench
       at tt.
   * - P4
     - On SG13G2 MGPN has 0.6 to 0.7 V of drive, the up side gave 0.6 to 2.5 fC at the cold corners,
       and with a 5 um MGPN net charge still sloped 3.9 to 4.2 fC over the window.
     - high (net_charge on SG13G2)
     - An SG13G2 section in the plan: MGPN about 5 um, a longer or higher-gm/ID down cascode, CQ
       sized for its slope.
     - The SG13G2 schematic under signoff at every corner: net_charge and phase_gain miss there
       (signoff/pending); no SG13G2 turn-on attempt yet.
   * - P5
     - 10 mV + 0.168 + 0.134 V = 0.312 V is more than SG13G2's 0.3 V; open loop the systematic
       mismatch reached 2.9 % at ss_cold.
     - medium (mismatch_window passes only through the replica's tracking)
     - SG13G2 sources at gm/ID 16 to 18, cascodes near 20, sigma regained with length.
     - iout on the SG13G2 schematic at every corner: mismatch_window 1.16 to 1.74 % (closed
       loop; the open-loop run the finding asks for is not built).
   * - P6
     - gm/ID rises to 14.3 to 14.5 at the cold corners, so a tt-sized 1.13 % becomes 1.35 %, and a
       30-sample estimate reads over 1.5 % with about 34 % chance over the two cold corners.
     - medium (mismatch_sigma fails on its fixed draw)
     - The sizing aims at 1.2 % at the coldest corner.
     - The mismatch_sigma row at ss_cold and ff_cold; check-prediction (sizing issue).
   * - P7
     - C_A is about 114 fF and C_B about 80 fF (the plan said 80 and 57; MPC's and MNC's Cgs were
       undercounted), so the window slope was 2.1 to 2.8 fC, not 1.5 fC.
     - medium (a budget term at half its size)
     - physics.py counts two thirds of the cascode's gate as Cgs; the budget uses the measured
       capacitances.
     - sizing.json's turn_on record against the turn_on bench (doc/turn-on-study.md, attempt 3);
       its droop slope is a listed miss.
   * - P8
     - A well-driven PMOS capacitor puts 7.53 fC per um2 on VBP, flat over the corners, so the
       plan's 140 fF of CKP would over-cancel the 110 fC kick by 26 %; the residue acts on OUT at
       about 0.16 fC per fC.
     - medium (a part sized from a wrong figure)
     - CKP and CKN sized from the measured charge per um2; the residue budgeted in output charge.
     - `make study`: the turn_on bench with CKP and CKN held still (doc/turn-on-study.md).
   * - P9
     - GPC draws 35 fC from VBPC and GNC 9.6 fC from VBNC, not 90 and 16 fC: anti-phase capacitors
       sized to the plan would over-cancel by 2.6 and 1.7 times.
     - medium (a part sized from a wrong figure)
     - Sized from the measured charge, and built only if the measured turn-on needs them.
     - `make study`: VBPC and VBNC excursions with CKPC and CKNC and without.
   * - P10
     - At turn-off the up side puts 114 fC into VBUF and the down side takes 66 fC, leaving 20 to
       76 fC for the 1 uA buffer to return.
     - medium (decides the buffer's current)
     - Budgeted: returned in 20 to 80 ns, before the next edge; the replica's drains are not on
       VBUF here.
     - `make study`: VBUF's distance from OUT 1 ns before the edge (turn_on bench).
   * - P11
     - With the non-quasi-static model on MP and MN the down side's charge in 2 ns halved (8.1 to
       3.9 fC); the kit's cards run quasi-static.
     - medium (a row can pass for a reason silicon will not share)
     - Recorded; one charge bench run with the non-quasi-static model, for information.
     - Not built yet: that run in the turn-on study.
   * - P12
     - Kick drivers, a wider SP's driver and the pre-charge draw push the supply current from
       15.2 to 15.7 uA to about 19 to 20 uA.
     - medium (a stretch row fails)
     - idd_avg_ua predicted line by line; the stretch row stays printed.
     - The supply_current stretch row at every corner.
   * - P13
     - The plan named MNR as cancelling; with IBIAS into MNI, MNI cancels and MN pairs with MNR.
     - low (the sigma figure is unchanged; the array pairing is)
     - The plan names the current path; cp_nsrc holds MN, MNR and MNI in one array.
     - tests/test_pump.py (the bias is fed forward from IBIAS).
   * - P14
     - With a 1 um MGPN GPC settles within 10 mV of VBPC in 0.5 ns at tt, not under 0.1 ns.
     - low (timing only)
     - MGPN sized for 0.3 ns at ss_cold, carried in the timing table.
     - The turn_on bench's t90 at tt; sizing's pass-gate rule at -40 C.

Review of the first drawing
---------------------------

The drawn SKY130 block of c10afb1 was read and measured: its extraction at the six corners, a
second Monte Carlo draw, three specifications the tool had not seen, and probes on copies of the
extracted netlist ("Hoglet: design review", section "Review of the first drawing").

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The block was drawn at 14910 um2 against the 6000 um2 area row, and the sizing's own
       estimate (9821 um2) was already over it: a dummy frame round each array, a routing channel
       of 2803 um2, a ring round every cell and rows of unequal height.
     - high (the area row fails)
     - A floorplan of rows of one height each, wired over the cells on met3 and met4, dummies at
       the rows' ends only, one ring for neighbours of one well, and the capacitors spread over
       filler cells so that every row runs to the block's width (hoglet/layout/floorplan.py). The
       sizing's area is the generator's own floorplan, and `hoglet layout` draws the plan the
       sizing record holds. CDAR and CDBR cut from 1 pF to 0.2 pF. 5730 um2 drawn
       (doc/layout.md).
     - The area row after extraction; tests/test_sizing.py (the estimate against the drawn block
       at every grid point); tests/test_floorplan.py.
   * - D2
     - Phase gain read 91.8-97.1 % and the small steps 89.9-99.2 % after extraction, against
       2-6 % on the schematic: the pre-charge windows stay open through the pulse and the cascode
       gates' wiring kicks VBPC and VBNC.
     - high (two rows fail: a dead zone)
     - The turn-on sized with its wiring (the next issue). The sizing record now carries each
       net's wiring from its own plan, and `make prelayout` reads the dead zone on the schematic
       with it (86.5 % at tt against 91.7 % extracted); attempts 4 and 5 sized the turn-on with it
       and ended the dead zone but missed net charge (doc/turn-on-study.md).
     - The phase_gain and phase_gain_small rows after extraction (signoff/pending); `make
       check-wiring` in CI.
   * - D3
     - At ff_cold the settling estimator read start-up ringing: lock changes of +0.0235 then
       -0.0485 fC gave a ratio of -2.1 and 999 fC for 0.07 fC of real drift.
     - medium (a row fails on its estimator)
     - The charge bench runs eight locked cycles and reads the ratio from cycles 6 to 8; against a
       32-cycle run at ff_cold and ss_cold the estimate agrees within 0.01 fC there, where from
       cycles 2 to 4 it was three times the drift (doc/benches.md). The row still misses at sf_hot
       (0.144 fC), where the lock charge itself moves.
     - The charge_settled row (signoff/pending); tests/test_benches.py (the settling cases on the
       ideal pump).
   * - D4
     - Another 30-sample draw on the same extracted block read 1.09-1.29 % against 0.80-0.94 %
       for the fixed seeds.
     - medium (the sigma row's margin is smaller than it reads)
     - No matched device changes size: a half-size replica read 1.31 and 1.33 % at ss_cold and
       ff_cold on 60 samples of the schematic (1.09 and 1.10 % as committed) and was dropped; MNI
       cannot shrink while it carries iref at the pump's current density (doc/layout.md).
     - The mismatch_sigma row; the case-2 goal (2.82 fC with the compact block's 1.115 %); the
       60-sample runs recorded in doc/layout.md.
   * - D5
     - The output-resistance prediction read the wrong operating point: 60.8 / 42.6 MOhm against
       112.2 / 63.5 measured at the 10 uA wide point.
     - medium (the proof fails where the figure is right)
     - The predictions come from the pump as drawn (hoglet/operating.py): tables of each stack
       device at its drawn finger width keep gmb and are read in log space, the bias chain and
       on-levels are solved, and Rout takes gmb and the switch's degeneration (110.3 / 61.45 MOhm
       against 112.0 / 63.18 at that point). The iout bench reads its resistances at DC points,
       which at 1 uA moved them by up to a factor of 2.3 (doc/benches.md, doc/proof.md).
     - `make proof` and `make check-prediction` (CI): every current, resistance and sigma within
       15 % at all twelve points; the net-charge slope and one variation figure listed.
   * - D6
     - A pump sized for a lower current read 9.99 uA with every row met: the sign-off
       configuration included the locked 10 uA limits.
     - high (a user's pump is signed off against another specification)
     - The sign-off configuration of a pump other than cp_10u is written from its own
       specification (`hoglet configure`): the kit's corners and rows at its current, window and
       comparison frequency, rows in uA and fC scaled with the current, and the project's benches
       and own rows pointed at its folder. `make pump SPEC=... KIT=...` sizes, draws, configures
       and signs it off; the 15 uA pump of tests/cases/own_15u.toml reads 14.98 and 15.01 uA
       against rows of 13.5 to 16.5 uA. Its verdict is SIGNOFF FAIL (the dead zone and the
       area), since signoff's open list takes rows of the locked configurations only.
     - tests/test_own_pump.py; the walk in CI at tt (`make walk`, then `make check-own-pump`).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At leads of 5 ns or more the model gave far less charge than the transistors. VDD 1.62 V
       or a 3 ns overlap fails a row.
     - medium (a user is misled)
     - Stated in doc/views.md and the datasheet.
     - None.
