Design review
=============

The plan was reviewed twice before the block existed. The first review worked concrete cases on the feasibility sizing, and its findings R1 to R11 were fixed in the plan and in the locked specification before any design work. The second review read the plan and the specification only, and we reran its first case on the feasibility stand-in (S1). T1 to T5 come from the review after the first landing. Each row names the test or run that covers it, or the part still to come that will, as listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``.noise`` of ``res_xhigh_po_0p35`` (l = 3.5 um) gives 1.9 nV/√Hz against 20.6 nV/√Hz from 4kT·25.6 kOhm, so the feasibility noise of 9.8 nA lies under the 9.9 nA that R_F alone makes. The true figure is near 13.9 nA.
     - high
     - The noise bench adds R_F's thermal noise through a linear resistor and a CCCS, set to the R_F measured in the same run.
     - The noise bench places ``rf_noise`` across ``in`` and ``out``. Its resistor holds R_body at 25 C and a B source copies its noise current across the string with k in the gain, so only the body's k R_body is added and the heads keep their own noise. ``make check-rf-noise`` runs ``rf_noise`` alone through the bench's own ``.control`` block at 85 C and -40 C, with typical, high and low resistors, and holds the integrated noise to sqrt(4kT k R_body/(k R_body + R_heads)^2 x band) by hand within 2 %. At commit f6284d7 the furthest was -0.001 % (ss). Its tests show that twice the current and 1/k in place of k fail. The extracted ``tia3`` reads 21.1 nA at worst (ss_low_rc), against 50 nA.
   * - R2
     - The same resistor reads 25.6 kOhm at -40, 27 and 85 C although its model has tc1 near -2.6e-3/K. At ff, -40 C with high resistors the true R_F is 1.34 times nominal and Z is near 31 kOhm.
     - high
     - The sizer applies tc1 and tc2, and every bench that sees R_F includes ``benches/rf_temperature.spice``, whose ``rf_correction`` brings the string to k R_body + R_heads at the corner's temperature. Misses stay listed until the trim exists.
     - k(T) is written once, as ``rf_body_factor`` of ngspice's ``temper``, so one bench serves every corner. It is held against a hand calculation in ``tests/passives.rs`` for the sizer and in ``tests/test_rf_temperature.py`` for ngspice, at -40 and 85 C with high and low resistors, where a wrong sign of tc1 or a dropped tc2 fails. ``make check-rf-string`` runs the correction on Magic's extraction of ``tia3_rf`` at ss and ff, one DC run at 10 uA each, and holds v/I to k R_body + R_heads by hand within 1 %, which a current of the wrong sense or 1/k in place of k misses by more than 20 %. The sizer's benches, ``make agreement``, ``make check-distortion``, the passives sign-off and the ac and noise benches of ``tia3`` include the correction. ``make check-bench-rf`` reads R_F both ways in the ac bench on the extracted block at tt and holds each reading, and the step between them, to the hand figures. The thd, step and compress benches place the same correction.
   * - R3
     - The feasibility sizing draws 735 uA at ff, 1.26 V, 85 C against 800 uA, and no locked corner was fast and hot.
     - high
     - Corner ff_hot was added to the lock. The sizer reduces over every locked corner and crossing.
     - The supply_current row of the extracted ``tia3`` reads 665.9 uA at ff_hot against 800 uA (``signoff run signoff/tia.toml`` at commit a355754).
   * - R4
     - At ss, 1.14 V, 85 C with low resistors the sizing peaks 2.96 dB dark and 4.58 dB at 5 uA, while the locked ss paired high resistors (1.27 dB).
     - high
     - Corner ss_low_rc was added to the lock, and the sizer crosses each transistor corner with both resistor corners.
     - The peaking row of the extracted ``tia3`` reads 0.29 dB at ss_low_rc with 5 uA, its worst, against 2 dB (``signoff run signoff/tia.toml`` at commit a355754).
   * - R5
     - With 1/2 um loads the sizing shows 1.94 dB of peaking in ``.ac`` and passes every row, yet oscillates at 1.09 V peak-to-peak in ``.tran``.
     - high
     - The sizer rejects closed-loop poles with a damping ratio under 0.5, and the binding row stability comes from a step bench with start-up and a 0.5 uA step at 0, 5 and 10 uA.
     - The step bench (``benches/step.sp``) starts the extracted ``tia3`` from every node at 0 and steps it by 0.5 uA, and the stability row read a ring of 0 mV at the five corners and at 0, 5 and 10 uA (``signoff run signoff/tia.toml`` at commit 066f2b2). ``tests/cases/tia3_light_loads.toml``, ``tia3`` with 1/2 um loads, read 795 to 1061 mV of ring on its schematic at every corner while the ac bench read at most 0.89 dB of peaking at tt. The crossings are still to come (``tia_crossings:*``).
   * - R6
     - Peaking at ss rises from 1.27 dB dark to 2.23 dB at 5 uA, so the middle of the range is the worst.
     - high
     - Transimpedance, bandwidth and peaking hold at 0, 5 and 10 uA, and the sizer evaluates its model at those bias points.
     - the rows with ``at = {idc}`` in the locked specification
   * - R7
     - Widening every stage three times raises the current from 276 to 844 uA and THD from 1.06 to 1.42 %, while a stage gain of 2.67 gives 0.68 % but 3.4 dB of peaking at tt.
     - high
     - A MIM C_F across R_F became a compiler cell (0.69 % THD and no peaking with 15 fF), and the sizer searches the P/N ratio for the least HD2 and confirms its finalists with ``.tran``.
     - The sizer estimates THD from the tables at every corner and photocurrent of the thd row (``src/sizer/distortion.rs``), turns away a point whose estimate misses the row by more than 25 % before any ``.tran``, and confirms the rest in ngspice. ``make check-distortion`` holds the estimate to ``.tran`` at 40 points of four ``tia3`` sizings, at the five locked corners. In the fresh-clone ``.ci/run`` of commit 6740893 its worst error was -19.63 %, and +18.36 % at ff_hot, and both ranked the sizings alike at ss. In ``make size`` of that run the estimate turned away four of the first eight points of the ``tia3`` ranking, which took 4 THD screens, where the ranking of commit 92d8d96 took 7 before the estimate. The search ranks accepted points by supply current, not by the least HD2, so THD only turns points away. The thd row of the extracted ``tia3`` reads 0.925 % at worst (ss, dark) against 1 % (``signoff run signoff/tia.toml`` at commit 066f2b2).
   * - R8
     - The schematic has no drain junctions and extraction adds about 15 % to each stage node, so 2.0 dB at ss becomes about 2.5 dB. A stage gain of 2.4 gives 52 degrees, not 60.
     - medium
     - The numbers were corrected. The tables carry the drawn ad, as, pd and ps, and the sizer adds the tiler's wiring and keeps its own peaking under 1.2 dB.
     - The extracted ``stage`` puts the 15 % in doubt. Its output pole is 2.92 GHz against 5.26 GHz on the schematic at tt (``signoff sim signoff/tia.toml trip --corner tt``, with and without ``--schematic``), so its own output node carries about 1.8 times the schematic's capacitance. In ``tia3`` that node also carries the next stage's input, so the rise there is smaller. The gm/ID tables now carry the junction that each finger owns in the tiler's arrays, and their drain capacitance matches a single-device ``.ac`` within 0.4 % at tt, ss and ff (``make check-tables``). On the extracted ``tia3`` the model's Z0 at tt in the dark is 1.03 % under the ac bench (``make check-bench-z``), and its worst bandwidth, 153.4 MHz at ss with 10 uA (``make size`` in the ``.ci/run`` of commit f9ca52e), is 1.7 % under the block's 156.0 MHz (``signoff run signoff/tia.toml`` at commit a355754). In that run the block's extracted wiring is 8.7 fF on ``in``, 14.8 fF on each inner node and 16.3 fF on ``out``, about what the model's 15 fF a node assumes.
   * - R9
     - ``designs/tia3.toml`` was committed and also rewritten by ``make size``, so the PMOS-cut patch would be overwritten, and a sizer with no solution would stop CI before sign-off.
     - medium
     - The committed design is a source that ``make`` never writes. ``make size`` writes ``build/size`` and prints the difference, and with no solution it gives its best point and the misses, in about the time per point of a search that finds one.
     - ``make`` writes nothing under ``designs/``, and ``make size`` diffs each proposal against it. ``tests/sized.py`` (``make check-size``) sizes a specification that no point meets, which writes its best point and exits 3, and one that misses only our own margin, which exits 4. It holds the reports of two specifications that no point meets to those of the full second pass of commit 7ed5e84, and ``make bench-search`` gives the time a point of such a search against one that finds a point (0.97 on two cores at commit 6740893). Both pass in the ``.ci/run`` of commit f9ca52e, and ``make size`` there wrote both committed designs again exactly. The fault pmos_cut_thd patches ``designs/tia3.toml`` in signoff's copy of the project, which ``make netlist cells`` then builds, and the thd row caught it at 2.295 % (ss, dark) in the same run.
   * - R10
     - The pd_spacing fault, set through the tiler's input, would be refused by its own rule check and crash, and a crash is no catch.
     - medium
     - The patch changes the photodiode drawing code, so a legal input draws an illegal spacing.
     - The fault pd_spacing in ``signoff/photodiode.toml`` draws every gap one grid step below diff/tap.3 from a legal s. In ``signoff run signoff/photodiode.toml`` at commit 946d123 DRC caught it on all three tiles, in the kit's KLayout deck and in Magic's full rules. ``tests/photodiode.rs`` holds the tiler's refusal of an s, w or finger count just past its domain.
   * - R11
     - A ``.dc`` sweep gives no thermal noise coefficient, and one ``.noise`` per point would be 37,000 runs a table.
     - medium
     - The coefficient is computed from the swept quantities with the model's formula and checked once against ``.noise``.
     - ngspice reports no EsatL, so the formula alone read 39 to 81 % low in strong inversion, and an EsatL taken from vdsat was worse. The third attempt holds. Each corner run also runs ``.noise`` at a coarse grid of bias points, and the table scales the formula to it. ``make check-tables`` now finds the coefficient within 7.4 % at tt, ss and ff, and the four strong-inversion points within 0.55 %. Where ngspice's noise model gives nan, in the linear region of ``nfet_03v3_nvt`` at high VGS, the formula stands alone (``unbuilt:gmid:second_simulation``).
   * - S1
     - Peaking, THD, bandwidth and stability are signed off with R_F at its 27 C value, because ngspice drops tc1 and tc2 and only the transimpedance is corrected. On the feasibility stand-in at ss_low_rc, R_F at 0.858 times nominal (its value at 85 C) raises the peaking from 2.97 to 4.03 dB dark and from 4.58 to 5.87 dB at 5 uA. At ff, R_F at 1.19 times nominal (-40 C) lowers the bandwidth from 463 to 375 MHz and raises Z from 19.4 to 23.2 kOhm.
     - high
     - Every bench that sees R_F must set it to its value at the corner's temperature, for example with a noiseless linear VCCS between ``in`` and ``out`` of conductance (1/k - 1)/R_F, where k is the temperature factor and R_F is measured in the same run.
     - The ac and noise benches of ``tia3`` place ``rf_correction`` across ``in`` and ``out``, and so do the thd, step and compress benches, so every row of the block is judged with R_F at its value at each corner's temperature.
   * - S2
     - The sizer accepts only points that meet every row with margin at every locked corner and every crossing, but a fixed R_F cannot hold 15 to 28 kOhm at every crossing and slow_cold peaks 17.5 dB. No point is ever accepted, and a best point that minimises the worst miss is pulled towards slow_cold, which lowers the stage gain and raises THD at the binding corners.
     - medium
     - The sizer accepts and ranks points on the five locked corners only, evaluates the crossings and prints their misses, uses them only to choose among accepted points, and falls back to the smallest normalised miss at the locked corners.
     - ``specs/tia3.toml`` accepts on the five locked corners. In ``make size`` of the ``.ci/run`` of commit f9ca52e the model accepted 17 points there, and the seven crossings were predicted and their 16 misses printed unjudged. The crossings do not yet choose among accepted points, which are ranked by supply current and margin alone. The crossing runs stay listed (``tia_crossings:*``, ``unbuilt:study:crossings``).
   * - T1
     - The in_out_short patch joins ``in`` and ``out``, so signoff refuses to extract ``tia3`` and every transimpedance run ends in an error. A spec fault on the short could never be caught and would hold CI open for good.
     - high
     - The short is planted once, on LVS, and no spec fault is planted for it.
     - The fault ``in_out_short`` in ``signoff/tia.toml`` joins the ``in`` and ``out`` columns on met1 under the block, and LVS fails with "the ports in and out are shorted" (``signoff run signoff/tia.toml`` at commit a355754). The row ``unbuilt:fault:in_out_short_gain`` was dropped from ``signoff/pending`` for the same reason.
   * - T2
     - An analog configuration with no binding row measured by a bench, or without typical and two extreme corners, cannot be judged, so a photodiode configuration with DRC, LVS, C extraction and a fault only would end FAIL.
     - high
     - The photodiode configuration includes a limits file of its own, with the five corners and a binding capacitance row measured on the extracted tile.
     - ``signoff/photodiode.toml`` includes ``signoff/photodiode.limits.toml``, whose capacitance rows hold each extracted tile at 0.6 V at the five corners. It ended SIGNOFF PASS in the fresh-clone ``.ci/run`` of commit 0d356d0.
   * - T3
     - ngspice holds the xhigh_po body at its 25 C value, so k taken from 27 C reads every Z about 0.5 % high, and checks made only at tt, where the correction is nearly zero, pass a correction of the wrong sense.
     - high
     - k(T) is taken from 25 C. The correction is checked at ss and ff in a DC run at 10 uA within 1 %, and the added noise at 85 C and -40 C within 2 %.
     - ``make check-rf-string`` holds the corrected string at ss and ff within 1 %, on the schematic and on Magic's extraction, and ``make check-rf-noise`` the added noise at 85 C and -40 C within 2 % (see R1 and R2).
   * - T4
     - ``make tables`` read its corners from the limits files, which hold only the five locked corners, so the sizer found no table for a crossing, and a missing table exited like an unmet row, which ``make`` tolerates.
     - medium
     - The tables take the crossings too, the sizer refuses to run without every table, and an unmet specification has an exit status of its own, the only one that ``make`` tolerates besides our own targets.
     - ``make tables`` runs one deck for each corner of ``signoff/tia_crossings.toml``, the five locked corners and seven crossings, and wrote 36 tables in the fresh-clone ``.ci/run`` of commit 0d356d0. ``tests/gmid.rs`` refuses a missing table, and one missing table stops the whole set. ``tests/sized.py`` holds an impossible specification to exit 3, and the ``size`` target stops on any exit but 0, 3 and 4.
   * - T5
     - One ngspice run for each device and corner loaded the models three times a corner, where one load a corner was asked for.
     - medium
     - One run a corner sweeps all three devices.
     - ``ocaline-sizer table CORNER`` writes one deck a corner with every device's instances, and ``make tables`` runs 12 of them for the 36 tables.

The S1 figures come from ``signoff sim signoff/tia.toml ac --corner ss_low_rc --schematic --at idc=0,5u`` (and ``--corner ff``) on a copy of the feasibility stand-in, once as drawn (R_F of l = 3.5 um) and once with l scaled by 0.858 and 1.19.
