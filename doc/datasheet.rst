==================
canmatch datasheet
==================

1 Description
=============

canmatch is a 16-word by 16-bit binary content-addressable memory for IHP SG13G2. It returns 16 latched match bits, a hit flag and the lowest matching word address within 3.0 ns of the rising edge of ``se``, and it runs on one supply of 1.08 to 1.32 V from -40 to 105 C.

Each word is a row of 10T NOR cells (6T storage and two compare stacks of 0.6/0.13 um devices) on a match line that rests at ground. A search raises one search line of each column pair, and every match line is then charged through a gated PMOS fed by three binary-weighted segments (1, 2 and 4 units of 0.4/1 um). The gated PMOS drives a small sense node, which reaches the match line through a clamp NMOS whose gate sits at a bias shared by all rows. A row that matches has no pull-down, so its line rises until the clamp turns off near 0.3 V. The sense node, now alone, then rises to the supply within about 100 ps, the row's sense device trips, and the row switches off its own gated PMOS. A row that misses by one bit or more is held near ground by its cell pull-downs, and its sense node stays low. A replica row that always matches carries about 8 % more line load than a word row and fires last. Its output cuts the gated PMOS of every row that has not fired and opens the match latches. A static encoder turns the 16 match bits into ``hit`` and ``addr``.

The segment code is chosen after every reset by a calibration search through a transistor window, so the charge current, the search delay and the match-line energy track process, supply and temperature.

2 Pins
======

The pins are listed in the table below. Inputs other than ``clk`` are asynchronous levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - ``key``
     - in
     - 16
     - search key, held from ``se`` rising until ``se`` falls
   * - ``wa``
     - in
     - 4
     - write address
   * - ``wd``
     - in
     - 16
     - write data
   * - ``we``
     - in
     - 1
     - write enable, active high
   * - ``se``
     - in
     - 1
     - search enable, a rising edge starts a self-timed search
   * - ``clk``
     - in
     - 1
     - calibration clock, 500 to 525 MHz, from 40 ns before ``rst_n`` rises until ``cal_done``
   * - ``rst_n``
     - in
     - 1
     - reset, active low, asserted asynchronously, starts calibration on release
   * - ``match``
     - out
     - 16
     - latched match bits, held from one search to the next
   * - ``hit``
     - out
     - 1
     - high when any word matched
   * - ``addr``
     - out
     - 4
     - lowest matching word index, 0 when no word matched
   * - ``code``
     - out
     - 3
     - segment code in use, 1 to 7
   * - ``cal_done``
     - out
     - 1
     - calibration finished
   * - ``vdd``
     - supply
     - 
     - 1.08 to 1.32 V
   * - ``vss``
     - supply
     - 
     - ground

3 Operation
===========

3.1 Search
----------

While ``se`` is low every search line is low, every match line is held at ground and the latches hold the last result. The rising edge of ``se`` raises one search line of each pair, and the match lines are released once a dummy search line has settled. Matching rows fire, missing rows settle far below the threshold, and the replica fires last, cuts every row that has not fired and opens the latches. The result is valid at ``match``, ``hit`` and ``addr`` within the search delay of section 4. When ``se`` falls the latches close first, and then every match line and sense node is restored.

3.2 Write
---------

A write drives ``wd`` onto every bit-line pair and raises the word line selected by ``wa`` while ``we`` is high. Search lines are low during a write, so no match line is disturbed.

3.3 Calibration and trim procedure
----------------------------------

After ``rst_n`` is released through a two-stage synchroniser, the calibration logic searches the codes by successive approximation: code 4 first, then 2 or 6, then the code left between the bounds, three trials in all. Because a stronger code never fires later, this finds the same code as trying 1 to 7 in turn. For each trial the logic sets the code and raises ``cal_go`` for two periods, the window launches a trial search on the next ``clk`` edge and samples the replica one period later, on a clock delayed by a copy of its launch path. The window is 2.0 ns from the trial search enable at the search control to the sample. The window's sampling flip-flop and one flip-flop of the logic synchronise the result, and the next trial starts four periods after the last. The smallest code that fired is kept plus one step (7 stays 7, and 7 is kept when no code fired). The final code is written one cycle before ``cal_done`` rises, 16 clock edges (32 ns at 500 MHz) after the release, and the logic then stops its own clock.

The clamp bias of the sense amplifiers must have settled before the first trial. It is one chain that is always on, so calibration and searches use the same devices and the same level. From the start of a 2 ns supply ramp it comes within 2 mV of its level in at most 0.53 us at the five corners and the five crossings (``make block-ml_bias`` and the ``ml_bias`` runs of ``make crossings-core``, schematic, slowest at ss). ``rst_n`` must therefore be held low for at least 0.7 us after ``vdd`` reaches 1.08 V at power-up. ``clk`` need not run during that hold, because the logic is held in reset without it, but it must run from at least 40 ns before ``rst_n`` rises. A reset while the supply is steady needs only the synchroniser, because the bias is already settled.

``clk`` must run at 500 to 525 MHz during calibration. The window is one clock period, so a slower clock would let a weaker code fire than the rule of 2.0 ns allows (at ss, 1.08 V and 105 C a clock of 250 MHz keeps code 2, which searches in more than 3.0 ns there), and a faster clock raises the code, which costs energy and miss margin on rows that miss by one bit. Adjacent codes fire at times that differ by more than the 4.8 % by which the window shortens at 525 MHz, at every code that the corners reach, so within the limits the code is at most one step above the code found at 500 MHz, as it is between mismatch samples at one corner (at ss and 105 C, code 5 against 4). The runs at both limits (``make clock-limits``) are given in the design note "Calibration window set by the bench clock".

The code is fixed between resets. The macro must be reset, and so calibrated again, after any fall of the supply or rise of the temperature since the last reset, however small. A fall of 0.12 V together with a rise of 72.5 C is too much: at ss, the code found at 1.20 V and -40 C searches in more than 3.0 ns at 1.08 V and 32.5 C, though every result stays right. A change in the other direction (a higher supply or a lower temperature) leaves the results and the search delay within their limits and needs no reset.

The drift runs freeze the code found at one end of the ranges and search at the other (``make drift``, ``make drift-axes``). With the clamped sense path and the 0.6/0.13 um compare devices (``make drift DRIFT_PROCESSES=ss``), a code found at ss, 1.32 V and -40 C (code 2) gave a search delay of 3.28 ns at 1.08 V and 105 C, against 3.0 ns, and a code found at 1.08 V and 105 C (code 4) gave 1.43 ns and a miss level of 0.088 V at 1.32 V and -40 C. Every search gave the right result. These runs were made with the clamp bias of 24 boost copies, whose level the present bias keeps, and were not repeated with the present bias. The runs that split the drift into supply and temperature (``make drift-axes``) and the other processes were made with the first sense path (commit 920bb6b, listed in the design note "Supply and temperature drift after calibration"): there the supply fall alone gave 3.06 ns at ss and the temperature rise alone 1.94 ns, and a drift to 1.20 V and 32.5 C gave 2.38 ns. Limits of 0.12 V and 72.5 C came from those runs of the first sense path and do not hold on the present one. The runs on the present design go from one end of the ranges to the other, a drift that needs a reset in any case, so no drift tolerance is derived from them.

3.4 Special input cases
-----------------------

The macro's answer to each input sequence outside normal use is listed below. None of them changes a stored word.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``se`` raised before ``cal_done``
     - ignored; the search enable follows the calibration trials until ``cal_done``
   * - ``se`` held high across the rise of ``cal_done``
     - no search starts; ``se`` must be seen low with ``cal_done`` high before a rising edge starts a search
   * - ``se`` raised while ``we`` is high
     - no search starts while ``we`` is high, and the latches keep the last result
   * - ``se`` high for less than 2.5 ns
     - not allowed; the replica may not have fired, and the latches then keep the last result
   * - ``match``, ``hit``, ``addr`` before the first search
     - the result of the last calibration trial, which searched the stored words for the key on the pins

3.5 Mode changes
----------------

A write or a reset may arrive while a search is under way. Neither changes a stored word other than the one written, and the first search after the macro is ready again gives the correct result. The outputs in between are listed below.

``we`` raised during a search ends it. ``se_i`` falls 0.3 ns (ff) to 0.9 ns (ss) after ``we`` rises, the write proceeds as usual and ``se_i`` stays low after ``we`` falls, even while ``se`` is still high. ``match``, ``hit`` and ``addr`` then hold the previous result if the latches had not opened before ``se_i`` fell, and the result of the cut search for the words held before the write if they had. Which of the two is seen depends on where ``we`` rises in the search, so the outputs after such a search must be treated as undefined. The next search needs ``se`` to be seen low after ``we`` has fallen, and may start 0.5 ns after ``we`` falls. This interlock was added to ``search_ctrl`` because a search cut by ``we`` used to restart when ``we`` fell, as a search too short to complete.

``rst_n`` asserted during a search clears ``cal_done`` within 0.25 ns, and ``se_i`` follows the calibration side and falls within 1.2 ns. A search whose latches opened before that completes, otherwise the latches keep the previous result. After ``rst_n`` is released the calibration runs again, and every trial is a search of the stored words for the key on the pins. When ``cal_done`` rises, ``match``, ``hit`` and ``addr`` show the result of the last trial for the key held on the pins at that time, and ``code`` holds the new code. ``se`` must then be seen low with ``cal_done`` high before a search starts.

The runs below were made by ``make write-mode`` and ``make reset-mode`` on the schematic of the whole macro with the clamped sense path, with the words set by ``.ic``. The ``we`` runs raise ``cal_done`` once the bias has settled and use the code found at the same corner by the calibration rule (4 at ss, 2 at ff). The ``rst_n`` runs include the calibration logic in Verilator and calibrate after power-up and again after the reset. The write is to word 9, with the key of the cut search as data, 1.0 ns after ``se`` rises (``we`` high for 0.8 ns). ``rst_n`` falls 1.0 ns after ``se`` rises and is held low for 2.0 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode change
     - Outputs after the cut search
     - Next search errors
     - Stored words changed
     - ``cal_done`` after release
   * - ss
     - ``we``
     - cut search, words before the write (word 6)
     - 0
     - word 9 only
     - 
   * - ff
     - ``we``
     - cut search, words before the write (word 6)
     - 0
     - word 9 only
     - 
   * - ss
     - ``rst_n``
     - last trial, key of the next search (word 5)
     - 0
     - none
     - 30.4 ns
   * - ff
     - ``rst_n``
     - last trial, key of the next search (word 5)
     - 0
     - none
     - 32.2 ns

In the ``rst_n`` runs the key of the next search was applied during the calibration, and the last trial found it. The code found again was the same as before the reset (3 at ss, 2 at ff). These runs (``make write-mode reset-mode``) were made with the clamp bias of 24 boost copies, whose level the present bias keeps, and have not been repeated with the present bias.

3.6 Sense amplifier and clamp bias
----------------------------------

Each row's sense amplifier (``ml_sense``) charges its match line from three binary-weighted segments through a gated PMOS, but the gated PMOS drives a sense node ``sn`` and not the line. ``sn`` reaches the line through a clamp NMOS (3/0.13 um, drawn in four fingers) whose gate sits at ``vb``, a bias shared by the 16 word rows and the replica. While the line is low the clamp passes the segment current. As the line of a matching row approaches ``vb`` less the clamp's threshold (the trip level at search speed is 0.21 to 0.32 V at the five corners, section 5.2), the clamp turns off, the current charges only ``sn``, and ``sn`` rises to the supply. The sense NMOS (0.5 um) on ``sn`` then pulls ``c1`` down, and the two-inverter loop and the NAND3 switch the gated PMOS off. A row that misses holds its line at the miss level, and its clamp stays on, so ``sn`` stays low. The keeper's pull-down is released by ``en``, so ``c1`` is restored without a fight when the search ends.

``vb`` comes from ``ml_bias``: a kit ``rhigh`` resistor from the supply, a diode-connected NMOS of the clamp's length and a second ``rhigh`` resistor to ground, with an always-on switch at each end. ``vb`` is the diode's gate-source voltage plus the drop on the lower resistor, so the clamp level follows the NMOS threshold over process and temperature. The chain is always on, and calibration and searches use the same devices. The diode is four devices of 0.5/0.13 um, which keeps the spread of the level small (3.4 mV standard deviation over 20 seeds at ss) and the start-up short. A 3.1 pF MIM capacitor, placed over the array, holds ``vb`` against the kick of the clamp gates when rows match. In a run of back-to-back matching searches the chain keeps the mean of ``vb`` at its idle level, so between searches ``vb`` lies about half a kick below it. Its figures from ``make block-ml_bias``, the ``ml_bias`` runs of ``make crossings-core`` and ``make block-ml_bias_mismatch`` (schematic) are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vb`` (V)
     - Current (uA)
     - Start-up to 2 mV (ns)
     - Hand-over (mV)
     - Sag after 64 matching searches (mV)
     - Kick, 17 rows matching (mV)
   * - tt
     - 0.789
     - 11.5
     - 330
     - 0.00
     - 9.0
     - 17.2
   * - ss
     - 0.777
     - 5.8
     - 534
     - 0.11
     - 7.2
     - 13.9
   * - ff
     - 0.806
     - 22.9
     - 187
     - 0.00
     - 11.2
     - 21.3
   * - sf
     - 0.733
     - 11.6
     - 283
     - 0.00
     - 8.1
     - 15.2
   * - fs
     - 0.699
     - 12.6
     - 278
     - 0.00
     - 8.3
     - 15.7

The start-up is counted from the start of a 2 ns supply ramp to the last time ``vb`` lies more than 2 mV from its settled level, and is at most 391 ns at the five crossings. The hand-over is the move of ``vb`` from the first calibration trial to the first search after calibration, with reset released 0.7 us after the supply, and over 20 mismatch seeds at ss it lies between 0.11 and 0.12 mV. The sag is the largest fall of ``vb`` below its idle level at the start of any of 64 back-to-back matching searches at 200 MHz on a fixture of 17 clamp devices, and the kick is the rise of ``vb`` within one such search.

The sag enters the miss margin. After a burst of searches in which every row matches, a search with one hit or none meets thresholds lower by up to the sag (7.2 mV at ss), so the miss margin of section 5.1 must carry it. A run of searches with one hit each sags by about a ninth as much, because two clamps (the matching row's and the replica's) lift ``vb`` instead of 17. The design note "Clamp bias with one level for calibration and search" gives the earlier design's figures and the choice of the capacitor.

4 Timing
========

The timing requirements and characteristics are listed below. Write figures come from the block benches of the periphery.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Note
   * - ``se`` high time
     - 2.5 ns
     - 
     - replica fire, latch enable and latch delay
   * - ``se`` low time
     - 2.5 ns
     - 
     - match lines and sense nodes restored
   * - ``se`` rising to ``addr`` and ``hit`` valid
     - 
     - 3.0 ns
     - the specification's limit
   * - ``we`` pulse width
     - 0.5 ns
     - 
     - 
   * - ``wd`` setup to ``we`` rising
     - 0.35 ns
     - 
     - 
   * - ``wd`` and ``wa`` hold after ``we`` falling
     - 0.45 ns
     - 
     - 
   * - ``we`` falling to ``se`` rising
     - 0.5 ns
     - 
     - the search interlock re-arms
   * - ``clk`` frequency during calibration
     - 500 MHz
     - 525 MHz
     - the calibration window is one period
   * - ``rst_n`` low at power-up
     - 0.7 us
     - 
     - from ``vdd`` at 1.08 V, for the clamp bias

The pattern bench uses ``se`` high for 2.5 ns and low for 2.5 ns at 200 MHz. Back-to-back searches at exactly those limits were run at every corner (section 5.3).

5 Results
=========

5.1 Rows of the specification
-----------------------------

The rows of the specification are listed below with their figures. Every word row and the replica row simulate the extracted drawn core (capacitance only, section 6), and the other cells and blocks are schematic: the xschem leaf cells and the hand-written SPICE levels, with the wire loads of the extracted cell where they sit in the array and the kit's junction areas. The figures come from the sign-off run of ``bash .ci/run`` on a fresh clone of commit 98ff635, which ended in ``SIGNOFF PASS`` for the drawn core and ``SIGNOFF OPEN`` for the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Errors
     - Search delay (ns)
     - Search power (mW)
     - Other bench
     - Figure
   * - tt
     - 3
     - 0
     - 1.98
     - 0.59
     - ``energy``, code 3
     - ratio 1.382
   * - ss
     - 4
     - 0
     - 2.89
     - 0.47
     - ``margin``, 20 samples
     - see below
   * - ff
     - 2
     - 0
     - 1.64
     - 0.75
     - ``array``, ``leakage``
     - see below
   * - sf
     - 3
     - 0
     - 2.45
     - 0.48
     -
     -
   * - fs
     - 4
     - 0
     - 2.51
     - 0.49
     -
     -

The ``pattern`` bench prints the stages of its slowest search, listed below in ns. The replica's fire after ``en`` is the calibrated part, and at ss the latch and the encoder take 0.95 ns between them.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``se`` to ``en``
     - ``en`` to replica fire
     - fire to ``laen``
     - ``laen`` to last ``match``
     - ``match`` to ``hit``, ``addr``
   * - tt
     - 0.298
     - 0.985
     - 0.130
     - 0.256
     - 0.309
   * - ss
     - 0.475
     - 1.233
     - 0.233
     - 0.436
     - 0.515
   * - ff
     - 0.213
     - 0.958
     - 0.080
     - 0.169
     - 0.221
   * - sf
     - 0.369
     - 1.195
     - 0.162
     - 0.314
     - 0.412
   * - fs
     - 0.382
     - 1.243
     - 0.168
     - 0.329
     - 0.386

The ``margin`` bench at ss gave values in all 20 samples. Before calibration each sample's clamp bias settled to its own level, which lay between 0.7726 and 0.7831 V. The worst latch-enable margin was 261 ps (sample 12, up to 461 ps). The miss margin is read against each row's trip level at the calibrated code on a line 4.23 to 4.34 times slower than the search, less the rise of ``vb`` from the rise of ``en`` to the trip (3.5 to 3.8 mV), which gives the level of a search with one hit or slightly less; the slow reading lay 36.6 to 39.0 mV under the trip at search speed, and the trip levels on the slow line were 0.141 to 0.152 V. Of the 20 samples, 17 kept code 4 and gave 68.5 to 84.3 mV with miss levels of 71.7 to 75.9 mV, and the other 3 kept code 5, because their code-3 trial missed the window, and gave 63.1 to 64.8 mV with miss levels of 82.5 to 85.7 mV. The worst was 63.1 mV (sample 1), and the row is not met and is listed. On the schematic of the revision before (CI run on commit 40aa8e5) the trip levels were about 15 mV higher and most samples kept code 3. The extracted core is slower, so calibration keeps a stronger code, and the clamp drawn as four fingers of 0.75 um trips lower than one device of 3 um (trip level on the slow row of the one-row bench at ss, ``make block-row_energy`` before the latch was widened: 0.177 V on the schematic with one clamp device, code 4, 0.160 V with it in four fingers, code 3, and 0.158 V on the extracted core, code 4). No missing row came near a false match: on the ``core`` bench the missing row's ``c1`` stayed above 98.9 % of the supply at every corner. The ``array`` bench at ff (code 3) gave a peak of 0.450 V on a matching line and a highest line of 0.109 V on a missing row in the first 0.5 ns after ``en``, against a lowest threshold of 0.315 V in the same search, with the missing rows' ``c1`` above 97.0 % of the supply. The ``leakage`` bench at ff gave 27.32 uA, of which the clamp bias draws 22.88 uA.

The limits are 0 errors, 3.0 ns, 1.0 mW at tt, a ratio of 0.65 at tt, a latch-enable margin of 80 ps and a miss margin of 100 mV at ss over 20 mismatch samples, a peak of 0.75 V and a standby current of 2 uA (the last two are stretch rows). The energy ratio and the miss margin are not met; the design notes on match-line energy and on the miss margin give the attempts and the analysis.

The reset test of the calibration logic read no unknown output in 570 reads, and each of its nine calibrations raised ``cal_done`` on edge 16 with the expected code. In the OpenROAD flow the routed logic has no routing or antenna violation, and its worst slack is 0.264 ns at the slow corner, on the clock-gating check of the clock gate, and 0.124 ns at the fast corner, on hold in the reset synchroniser, at 540 MHz with 5 % early and late derates.

The charge of a search at tt (code 3) is split below, from the ``energy`` bench. The canmatch side counts the 16 word rows, the replica, the clamp bias over one 5 ns cycle of its static current (11.5 uA), ``search_ctrl`` less the share of its search lines and dummy line, and ``laen_buffer``. The baseline counts its 16 rows and its precharge driver, and the search lines count on neither side. The canmatch side draws 1182.0 fC and the baseline 855.2 fC, a ratio of 1.382. The limit of 0.65 leaves 555.9 fC, which is 26.8 fC for each missing row with its share of the control once the replica and the bias are taken out, against 65.9 fC measured. The row's phases end at the replica's fire, at the cut of the row's gated PMOS, at the fall of ``se`` and at the end of the cycle. The last column gives each part's share of the ratio.

.. list-table::
   :header-rows: 1

   * - Part
     - Charge (fC)
     - Ratio
   * - one missing row, up to the replica's fire
     - 23.0
     -
   * - one missing row, from the fire to its cut
     - 5.8
     -
   * - one missing row, from the cut to the fall of ``se``
     - 3.6
     -
   * - one missing row, closing
     - 6.3
     -
   * - 16 missing rows
     - 619.2
     - 0.724
   * - replica row
     - 69.7
     - 0.082
   * - clamp bias, one 5 ns cycle
     - 57.6
     - 0.067
   * - ``en`` and ``en_b`` (``search_ctrl`` less its search lines)
     - 209.5
     - 0.245
   * - ``repf_b`` and ``laen`` (``laen_buffer``)
     - 226.0
     - 0.264
   * - canmatch side
     - 1182.0
     - 1.382
   * - baseline rows
     - 788.8
     -
   * - baseline precharge driver
     - 66.4
     -

5.2 Block benches
-----------------

The one-row energy bench (``make block-row_energy``, schematic) compares one missing canmatch row with one missing precharge-high row on the same search line, at the code that the calibration rule keeps against the 1.55 ns left of the window after ``se`` to ``en``. Fourteen more sense amplifiers load ``repf_b``, ``laen``, ``en``, ``en_b``, ``vb`` and the code lines as the array does. The clamp bias starts at its settled level at the corner, and the search starts 42 ns after the supply. A second matching row, never cut, with an enable and a search line of its own and 400 fF of bench capacitance on its line, searches 8 ns after the main search has closed and reads the trip level on a line that rises several times slower (the slowdown column, at the trip); the run fails if it is less than four times slower. Its figures are listed below, with the cells of 0.6/0.13 um compare devices, 0.4/1 um segment units and the one-chain clamp bias. Each trip level is the line's voltage where the row's ``c1`` has fallen to 90 % of the supply; the miss margin is the slow row's trip level less the missing row's highest line. The lowest ``c1`` is that of the missing row during the search, as a share of the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``en`` to replica fire (ps)
     - Replica lag (ps)
     - Peak of the matching line (V)
     - Miss level (V)
     - Trip level at speed (V)
     - Trip level, slow row (V)
     - Slowdown
     - Miss margin, slow row (mV)
     - Missing row (fC)
     - Replica (fC)
     - Baseline row (fC)
     - Row ratio
     - Lowest ``c1`` (%)
   * - tt
     - 3
     - 987
     - 67
     - 0.357
     - 0.067
     - 0.265
     - 0.243
     - 5.9
     - 176
     - 34.6
     - 50.2
     - 49.2
     - 0.703
     - 99.7
   * - ss
     - 3
     - 1215
     - 75
     - 0.287
     - 0.058
     - 0.211
     - 0.185
     - 4.9
     - 127
     - 29.0
     - 41.5
     - 41.5
     - 0.697
     - 99.5
   * - ff
     - 3
     - 837
     - 63
     - 0.421
     - 0.090
     - 0.313
     - 0.300
     - 6.7
     - 210
     - 40.4
     - 59.9
     - 54.4
     - 0.741
     - 99.6
   * - sf
     - 4
     - 961
     - 64
     - 0.327
     - 0.092
     - 0.236
     - 0.212
     - 6.0
     - 119
     - 31.9
     - 44.5
     - 44.4
     - 0.719
     - 99.4
   * - fs
     - 4
     - 1169
     - 88
     - 0.341
     - 0.068
     - 0.253
     - 0.233
     - 6.2
     - 165
     - 31.7
     - 45.4
     - 43.6
     - 0.726
     - 99.7

The same bench and the bias bench were run at the five crossings of the ranges (``make crossings-core``), with the results in the design note on crossings. The one-row bench's crossing runs were made with the clamp bias of 24 boost copies and have not been repeated with the present bias. With the code forced one and two steps above the one kept, the missing row's lowest ``c1`` stayed at 99.1 % of the supply or more at ss and sf. Those runs were made with an earlier clamp bias (eight boost copies) whose lower level at the search made this case harder, and were not repeated. The periphery and timing blocks have datasheets of their own, with their delays at ss and fs, the calibration window at the five corners and the crossings: see "Periphery leaf cells" and "Search timing and calibration window".

5.3 ``se`` pulse limits
-----------------------

``make se-limits`` runs six back-to-back searches with ``se`` high for exactly 2.5 ns and low for exactly 2.5 ns at the source, at each of the five corners. The words are set by ``.ic``, ``cal_done`` rises once the clamp bias has settled, and the code is the one found at the same corner by the calibration rule. Each result differs from the one before it (two words, none, word 15, word 0, none, two words), so a search that keeps the last result is seen. Every result is read just before the next rising edge of ``se``. The restore slack is the time from the rise of ``repf_b`` after one search to the rise of ``en`` in the next. It must stay positive, because a search that starts with ``repf_b`` still low has every gated PMOS cut. The figures are listed below, from the schematic with the clamped sense path, the 0.6/0.13 um compare devices, the 0.4/1 um segment units and the clamp bias of 24 boost copies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Errors
     - Search delay (ns)
     - ``se`` high (ns)
     - ``se`` low (ns)
     - Restore slack (ns)
     - Miss level (V)
   * - tt
     - 3
     - 0
     - 1.77
     - 2.505
     - 2.494
     - 1.22
     - 0.067
   * - ss
     - 4
     - 0
     - 2.50
     - 2.508
     - 2.490
     - 0.47
     - 0.070
   * - ff
     - 2
     - 0
     - 1.53
     - 2.503
     - 2.496
     - 1.66
     - 0.112
   * - sf
     - 3
     - 0
     - 2.17
     - 2.508
     - 2.492
     - 1.08
     - 0.073
   * - fs
     - 4
     - 0
     - 2.25
     - 2.503
     - 2.495
     - 0.83
     - 0.068

The high and low times are measured at the ``se`` pin, after the bench's input buffer. Every search gave the right ``match``, ``hit`` and ``addr`` at every corner, and no stored word changed, so the limits of 2.5 ns in section 4 stand. The low time has its least margin at ss, where ``repf_b`` rises 0.47 ns before ``en``. These runs were made with the clamp bias of 24 boost copies and have not been repeated with the present bias. The low limit was probed only on the first sense path (``make se-probe SE_LOW=2.3``), where 2.3 ns at ss still gave right results but a search of 2.99 ns.

5.4 Real-number model
---------------------

``canmatch_model`` (``rtl/canmatch_model.sv``) is the macro's behavioural view in real-number SystemVerilog, with the macro's pins. It instantiates the calibration logic ``cal_search`` unchanged and stands in for the window, the array, the sense amplifiers, the latches and the encoder with the equations below, whose constants it reads from a parameter file of one corner. It runs under Icarus Verilog and Verilator, and it gives the defined results of section 3.4.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - segment current at code k
     - I(k) = k i_unit, for segments of 1, 2 and 4 units
   * - fire time from ``en``
     - t_fire(k) = t_sense + C_ml v_trip / I(k), with the replica's or a word row's C_ml
   * - trial
     - fired when t_cal_en + t_fire,rep(k) is no later than the clock period plus the window offset; ``cal_fired`` moves t_fired after the sampling edge
   * - search delay from ``se``
     - t_en + t_fire,rep(k) + t_laen + t_latch + t_enc(lowest matching word)
   * - matching row
     - latched as a match when its fire is no later than the replica's fire plus t_cut
   * - energy of a search
     - vdd times the sum of the rows' charges at the code and their mismatch counts, the replica's, and those of the control and the periphery
   * - standby current
     - 16 i_idle,row + i_idle,rep + i_idle,periph

The ``model`` bench (``benches/model/run.sh``) makes the parameter file and compares the model with the transistors at each corner, in one run folder. It first simulates block sweeps (``benches/model/sweeps.sp``): the extracted core and the schematic periphery in seven groups, one for each code, each with a replica row, its own window and latch-enable buffer and four word rows that miss the key by 0, 1, 2 and 16 bits, every row on a supply of its own. The groups sit in three en domains (codes 1 to 3, 4 to 6 and 7), each with its own search control, dummy line, search-line drivers, clamp bias and pin driver, and each with exactly 17 cores on ``en`` and ``vb`` as in the macro. The code-7 domain also holds a probe core whose match line a bench source holds at 0.2 V, which gives the unit segment's current, and cores with ``en`` held low, which give its latch-enable buffer the macro's 17 loads. Four precharge-high rows and two priority encoders, fed one match bit at a time, complete the deck. A trial at every code through the groups' own windows comes first, then a search of the key and an idle stretch. The model's two timing constants come from the fire times of the two lowest segments alone (t_sense = t1 - tau and tau = 2 (t1 - t2), where tau = C_ml v_trip / i_unit), so the five other codes check the binary weighting. The model then calibrates and searches, and the whole macro (``benches/model/search.sp``, every block as transistors and the drawn core extracted) runs a search at the model's code with the same stored words: word 11 matches and every other word misses by one bit. ``delay_error_pct`` compares the two search delays. The sweeps run at a relative tolerance of 1e-3 to halve their time points, and the compared search at the sign-off's 1e-4. On a small deck of the code-7 domain the tolerance moved the replica's fire by 1.6 %, and in the whole macro by 0.8 %.

The constants of each corner are listed below, from the ``model`` bench run by ``signoff sim`` at the five corners on the files of this revision (extracted core). The trip level is read on the replica at code 1, and the capacitances are effective ones, the charge to the trip level over the trip level.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_en (ns)
     - t_sense (ns)
     - C_ml,rep (fF)
     - v_trip (V)
     - i_unit (uA)
     - window offset (ps)
     - t_laen (ns)
     - t_latch (ns)
     - t_enc, worst (ns)
   * - tt
     - 0.296
     - 0.386
     - 61.0
     - 0.319
     - 10.72
     - 141
     - 0.140
     - 0.232
     - 0.288
   * - ss
     - 0.474
     - 0.680
     - 59.7
     - 0.241
     - 6.57
     - 206
     - 0.234
     - 0.401
     - 0.455
   * - ff
     - 0.213
     - 0.239
     - 54.1
     - 0.402
     - 13.80
     - 97
     - 0.093
     - 0.150
     - 0.213
   * - sf
     - 0.367
     - 0.426
     - 62.4
     - 0.301
     - 7.95
     - 163
     - 0.166
     - 0.283
     - 0.378
   * - fs
     - 0.378
     - 0.536
     - 60.1
     - 0.318
     - 6.66
     - 171
     - 0.178
     - 0.295
     - 0.369

The replica's fire time against the code at tt is listed below, from the sweep and from the model, with the trial's result through the window. The binary weighting holds within 1 % up to code 4, and from code 5 up the clamp limits the current, so the model is up to 6 % fast at code 7.

.. list-table::
   :header-rows: 1

   * - Code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - sweep (ns)
     - 2.201
     - 1.294
     - 0.997
     - 0.848
     - 0.767
     - 0.707
     - 0.684
   * - model (ns)
     - 2.201
     - 1.294
     - 0.991
     - 0.840
     - 0.749
     - 0.689
     - 0.645
   * - trial fired
     - no
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes

.. image:: plots/fire_vs_code.png
   :width: 80%

The agreement at each corner is listed below (row ``model_delay``, at most 15 %). At every corner the model kept the code that the transistor calibration of the ``pattern`` bench keeps (3, 4, 2, 3 and 4, section 5.1). The energy and the idle current are printed beside the transistor figures and judge nothing. The transistor energy counts the whole macro's supply over one 5 ns cycle, and its idle current is read after an idle stretch with the clock stopped.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model delay (ns)
     - Transistor delay (ns)
     - Error (%)
     - Model energy (fJ)
     - Transistor energy (fJ)
     - Model ratio
   * - tt
     - 3
     - 1.913
     - 1.939
     - 1.35
     - 2697
     - 2988
     - 1.293
   * - ss
     - 4
     - 2.735
     - 2.783
     - 1.73
     - 2223
     - 2385
     - 1.456
   * - ff
     - 2
     - 1.665
     - 1.639
     - 1.64
     - 3448
     - 3786
     - 1.284
   * - sf
     - 3
     - 2.353
     - 2.382
     - 1.23
     - 2209
     - 2434
     - 1.309
   * - fs
     - 4
     - 2.429
     - 2.466
     - 1.49
     - 2229
     - 2469
     - 1.336

The bench prints the stages of both searches, so a miss shows where it comes from. At ss the model's stages are 0.474, 1.227, 0.234, 0.401 and 0.399 ns (``se`` to ``en``, ``en`` to the replica's fire, fire to ``laen``, ``laen`` to ``match``, ``match`` to ``addr``) against 0.475, 1.213, 0.234, 0.422 and 0.439 ns in the macro, where the latch and the encoder drive the encoder's inputs and the pins' 10 fF rather than a bench buffer. The model's energy ratio counts the rows, the replica, the clamp bias over one cycle and the drivers of ``en``, ``en_b``, ``repf_b`` and ``laen`` against the baseline rows and their share of the precharge driver, as the ``energy`` bench does, for the bench's own words (one match and 15 one-bit misses), so it is not the figure of the row ``ml_energy``, whose words all miss by one bit.

The match lines of a matching row, a one-bit miss, a 16-bit miss and the replica at tt are shown below (``make plots``, from the sweeps). The kick at 0.2 ns is the search lines' coupling before ``en`` rises.

.. image:: plots/ml_waveforms.png
   :width: 80%

The charge of one row per search times vdd, at tt, is shown below against the code.

.. image:: plots/energy_vs_code.png
   :width: 80%

Records too long for CI use the model (``make model-records``): the model bench at both ends of the supply and temperature ranges at every process, the code that the model's calibration keeps at each point, and the model's search at every other point of the same process with that code frozen, which is the drift after calibration. They ran on the revision of commit 3c3f36a, at 18 of the 20 points: the two points of ff at -40 C did not finish within the bench's 45 minutes while the CI run shared the machine, and are not recorded. At every recorded point the model kept code 2 to 4, its search delay stayed within 2.9 ns, and it agreed with the macro's search within 2.4 %. With the code frozen, four drifts took a search over the 3.0 ns limit, each from 1.32 V to 1.08 V: at ss 3.65 ns (code 2, found at -40 C, used at 105 C), 3.28 ns (code 2, both at -40 C) and 3.14 ns (code 3, both at 105 C), and at fs 3.15 ns (code 2, from -40 C to 105 C). Each of these drifts is a fall of the supply, after which section 3.3 requires a reset. The records hold only the ends of the ranges, so they give no drift that the search tolerates.

6 Area
======

The match-line core is drawn (``layout/ml_core.tcl``, section 7), and the rest of the macro is estimated from it. The drawn figures below come from ``make layout`` and the kit's checks on it in the sign-off of ``ml_core``.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area (um2)
   * - ``ml_core``, sense amplifier and two cells, at the row pitch
     - 40.63 x 4.21 um
     - 171.1
   * - ``ml_core`` as drawn, with the n-well's overlap of the row edge
     - 40.69 x 4.48 um (``ml_core.area_um2``)
     - 182.3
   * - sense amplifier
     - 35.15 x 4.21 um
     - 148.0
   * - ``cam_cell``
     - 2.74 x 4.21 um
     - 11.5

The drawn core is shown below (``make plots``, from the GDS of ``make layout``), with the sense amplifier at the left and the two cells at the right. Its n-channel devices stand on the lower rail and its p-channel devices hang from the upper one, with gate contacts on two levels between them. Metal2 runs along the row (``ml``, ``wl`` and the sense amplifier's own nets) and Metal3 across it (bit lines, search lines and the sense amplifier's inputs), so that rows mirrored in y share their rails and wells. The seven segment units share one diffusion in the order 2 1 2 0 2 1 2, so that the units of each code bit share the chain's centre, with a dummy at each end (a poly line beside the gated PMOS, and a device with every terminal on ``vdd`` at the other end). The clamp device is drawn as four fingers of 0.75 um.

.. image:: plots/ml_core.png
   :width: 100%

The length of the sense amplifier is set by that diffusion of seven segment units of 0.4/1 um and a dummy, 13.6 um long, and by the gated PMOS, clamp and logic beside it. The macro area is estimated by ``make area``. The 16 word rows are each one ``ml_core`` and 14 cells at the drawn pitch, 78.99 um wide, and the replica row holds two cells more (its core's two and 16 replica cells, counted at the cell pitch), 84.47 um, so the array with its sense amplifiers is 84.47 um by 17 row pitches, 71.57 um, or 6046 um2. The periphery is not drawn. Each of its transistors is counted at the drawn sense amplifier's 3.89 um2 a device, or at its 31.5 um2 per um2 of gate area where that is larger (the large drivers), kit cells at their LEF size, and resistor bodies twice over. The calibration logic is counted at the cell area of its synthesis with the typical library (Yosys, 72 kit cells).

.. list-table::
   :header-rows: 1

   * - Block
     - Copies
     - Area (um2)
   * - array with sense amplifiers (drawn pitch)
     - 17 rows
     - 6046
   * - ``sl_driver``
     - 16
     - 1227
   * - ``bl_driver``
     - 16
     - 709
   * - ``wl_decoder``
     - 1
     - 896
   * - ``prio_enc``
     - 1
     - 883
   * - ``search_ctrl``
     - 1
     - 404
   * - ``ml_bias`` (without its capacitor)
     - 1
     - 361
   * - dummy search line of ``replica_cell``
     - 17
     - 265
   * - ``cal_window``
     - 1
     - 221
   * - ``laen_buffer``
     - 1
     - 129
   * - ``cal_search`` logic (synthesis)
     - 1
     - 1473
   * - macro
     -
     - about 12600

The clamp bias is the one block whose size is set by area rather than by speed, and its device areas from the schematic (width times length of each device body, not a layout) are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Area (um2)
   * - resistors
     - ``rhigh`` 2 x 49 um and 2 x 29.3 um
     - 157
   * - MIM capacitor
     - ``cap_cmim`` 46 x 46 um, 3.1 pF, placed over the array
     - 2116
   * - transistors
     - diode 4 x 0.5/0.13 um, switches 4 x 0.5/0.13 um and 4 x 1/0.13 um
     - 1

The MIM capacitor lies in the top metal stack over the array (84 x 72 um), so it adds no area of its own. The drawn core holds 27.9 % Activ and 12.8 % poly, under the kit's density minimum of 35 % and 15 %, and the array takes no fill inside it, so fill must be placed around the macro. The word lines are driven from the cells' end of each row, because the sense amplifier's Metal2 tracks block ``wl`` on its row. The replica row as drawn needs a variant of the core whose cell lines are cut and tied in the cell, which is not drawn yet.

7 Verification
==============

Each row of the specification has a bench, run by ``signoff run`` in CI at the corners that the row names. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Figures
   * - ``pattern``
     - whole macro with the calibration logic in Verilator, power-up from every node at 0 V, reset held 0.7 us for the clamp bias (in two stretches, the first with every input still), calibration during the 16 writes, 8 searches at 200 MHz from the case file, ``se`` held high across the rise of ``cal_done``
     - ``errors``, ``t_search_ns``, ``p_search_mw``, ``code``
   * - ``array``
     - whole macro without the logic, words set by ``.ic``, code found by bisection through the transistor window, one search with the even words matching
     - ``ml_peak_v``, ``early_miss_v`` (highest line of a missing row in the first 0.5 ns after ``en``), ``threshold_min_v``, ``early_margin_mv``, ``miss_c1_min_share``, ``code``
   * - ``margin``
     - whole macro with the calibration logic, per mismatch sample: the clamp bias settled to the sample's own level with every input still, then calibration through the window, two searches at the code found, and two slow searches at the same code, one for each word, with a bench fixture of 400 fF switched onto every matching line and 800 fF onto the replica's; each row's trip level is read on its slow line less the rise of ``vb`` since ``en`` rose, which gives the level of a search with one hit or slightly less
     - ``le_margin_ps``, ``miss_margin_mv``, ``threshold_min_v``, ``miss_level_max_v``, ``miss_margin_row``, ``slow_ratio``, ``trip_shift_mv``, ``slow_lift_mv``, ``code``
   * - ``energy``
     - 16 rows, the replica, the clamp bias, ``search_ctrl`` and ``laen_buffer`` on supplies of their own, 16 precharge-high rows and their precharge driver on others, each array with its own search control and line drivers, one search cycle of 5 ns
     - ``ml_ratio``, the charge by net and by phase, ``code``
   * - ``leakage``
     - whole macro without the logic, idle at code 7, clock stopped, current averaged over the last 10 ns of a 40 ns transient, with one idle copy of each block on a supply of its own
     - ``i_standby_ua`` and the current of each block
   * - ``model``
     - block sweeps of the extracted core and the periphery (section 5.4), the real-number model in Icarus Verilog on their constants, and a search of the whole macro at the model's code, at the five corners
     - ``delay_error_pct``, the model's and the macro's stages, energy and idle current, the sweep tables
   * - ``logic``
     - the real-number model with ``cal_search`` in Verilator, self-checking: 40 resets at random clock phases, every code boundary, a calibration in which no code fires, the special input cases of section 3.4 and 256 random searches (logic datasheet, section 8)
     - ``failures``, ``checks``
   * - ``reset``
     - ``cal_search`` in Icarus Verilog with a stand-in for the window that reports a trial as fired for codes at or above a set code, 1.2 ns after the sampling edge; reset asserted with the clock and ``cal_fired`` unknown and the clock running 45 ns before the release, then resets after ``cal_done``, during the trials, during the synchroniser and with the clock stopped, at 500 and 525 MHz; every output read after each clock edge and every nanosecond while the clock is unknown or stopped
     - ``unknown_outputs``
   * - ``flow``
     - ``cal_search`` through the kit's stock OpenROAD flow at 540 MHz with 5 % early and late derates, timed on the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with parasitics extracted from the routed layout
     - ``route_violations`` (routing and antenna), ``slack_slow_ns``, ``slack_fast_ns``

The match-line core has a sign-off of its own (``signoff/ml_core.toml``): zero errors in the kit's KLayout DRC deck, an LVS match of Magic's extraction against the flattened schematic, and the ``core`` bench on the extracted netlist at the five corners. That bench has two full rows, each the drawn core with 14 cells on its line, one matching and one missing in column 1 (the far drawn cell), with the replica row, ``laen_buffer``, the clamp bias at its operating point and 14 more sense amplifiers on the control lines. It takes the code by the calibration rule (the smallest code whose replica fires within 1.55 ns of ``en``, plus one step), then counts wrong ``match`` results in two searches, one through each compare stack of the missing cell, each read 0.5 ns after ``laen`` rises and again just before the next search, after ``laen`` has fallen and the words have been written. The 14 load rows' control lines carry the extracted core's wire. Two planted faults are run in that sign-off: a layout fault, the sense device's source left off the ground rail, which LVS catches, and a circuit fault, the output inverter driven from the latch node ``x`` instead of ``mb`` in both schematic and layout, which the ``core`` bench catches.

In the sign-off of the macro, every word row and the replica row simulate the extracted ``ml_core``, and the 14 other cells of each row are schematic cells with the wire loads of the extracted cell (design note on drawing and extracting the match-line core). The measurement code is in ``canmatch/`` and is tested by ``make test``. ``make reset-plant`` runs the reset test on a copy of the logic with one register left out of the reset, and passes only when the test counts unknown outputs. Two planted faults are run in the sign-off of the macro, each a patch that the sign-off applies to a copy of the project. A circuit fault draws the unit segment (code bit 0) 2 um long in both the schematic and the layout, so LVS still matches and the segments are no longer weighted 1, 2 and 4, and the ``model`` bench catches it in the row ``model_delay``. A logic fault drops the guard step from ``cal_search``, and the ``logic`` bench catches it in the row ``logic_bench``. With the two faults of the drawn core, two faults are planted in circuits (one of them moves the model's constants), one in the layout and one in the logic.
