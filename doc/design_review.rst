.. ===========================================================================
.. design_review.rst - the review table of trimamp
.. ===========================================================================

trimamp: the review table
=========================

Every finding of every review of trimamp, in one table: the failing case,
its severity, the fix or the reason for none, the test or run that covers
it, and its status. The findings DR1 to DR30 are those of "trimamp: design
review of the plan" (its first round, DR1 to DR10, held on the plan before
any circuit; its second round, DR11 to DR14, held on the revised plan after
the first cut; its third round, DR15 to DR21, held on the plan's sections
beyond the specification and on the drawn core; its fourth round, DR22 to
DR30, held on the drawn blocks as a chip team would take them). R2.1 is the
case of the second review of the plan; S1 to S6 are those of the review of
the signed-off design; D1 to D6 are the repairs that the fourth round asked
of the drawn blocks, and D7 a repair of the trim step found after them.

A run names a bench of ``signoff/trimamp.toml`` (or of a block's
configuration) and the run whose figures the README's table gives; a status
says only what was run. "Bench built" means the check exists and runs in CI, not that the
row it serves is met. Severity: high (a locked row can pass on a broken
circuit, or fails), medium (a target or a figure of the datasheet is
wrong), low (a document or a margin).

1 First round (the plan)
------------------------

The findings DR1 to DR10, held on the plan before any circuit:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - DR1
     - Open-loop benches sit at a railed operating point (code 127 puts
       4 mV on the input; 80 to 100 dB rails the outputs), so noise and the
       CM loop are measured on a collapsed amplifier.
     - high
     - Every open-loop bench holds the differential DC with the bench servo
       of ``benches/lib/rig.sp`` (1 GOhm, 1 F, unity gain at DC, open above
       1e-5 Hz), prints its operating point's differential output and fails
       above 20 mV.
     - ``ac``, ``cmloop``, ``noise`` (code 127), ``dac``, ``psrr``; the
       project's rows ``ac_vod``, ``cmloop_vod``, ``noise_vod``,
       ``dac_vod``, ``psrr_vod``
     - fixed; the rows are met at every corner in the README's run
   * - DR2
     - The noise row counts the bridge (10.5 nV/rtHz at 125 C), leaving no
       margin to an amplifier budgeted at 15.
     - high
     - The row is judged with the bridge noisy; the amplifier alone is
       budgeted at 14 nV/rtHz at ss_hot and printed beside it.
     - ``noise``: copy a with the noisy bridge (``en_100k_nv``, the row),
       copy b noiseless (``en_100k_amp_nv``)
     - fixed
   * - DR3
     - The supply bench counts the bridge's 0.66 mA.
     - high
     - The bridge and the trim code have their own sources; ``idd_ma`` is
       the macro's pin alone.
     - ``supply``
     - fixed
   * - DR4
     - The sign-only search leaves [0, 1 LSB) plus the DNL, not +-LSB/2;
       4 % units put the 3 sigma bound at 151 uV.
     - high
     - One full step plus DNL budgeted; unit sigma(I)/I <= 2 %; the
       quantisation is one-sided.
     - ``tests/test_trim.py`` (known offsets of both signs land on the last
       positive code; a carry error); ``trim``'s worst sample of 40; the
       ``model`` bench's one-sided trim of 20000 samples with each group's
       error (row ``model_yield``)
     - fixed; ``offset_trimmed`` met on 40 samples (63.8 uV worst); the
       model: unit sigma(I)/I 0.85 to 0.97 %, carry sigma 0.10 LSB, 100 %
       within 150 uV at every corner (run of 4843fed)
   * - DR5
     - gm1 does not track 1/Rb with the pair in weak inversion; Ccm loads
       each output for differential signals.
     - high
     - NMOS K-pair at M6's density; M1 in strong inversion (gm/Id <= 12);
       UGF target >= 13 MHz at tt; the PM rule counts Ccm.
     - ``ac`` at every corner; the ``model`` bench prints gm1·Rb and
       gm6·Rb at every corner (rows ``model_gm1rb``, ``model_gm6rb``,
       reported)
     - ``ac`` met (UGF 14.23 MHz worst, PM 61.7 deg worst); gm6·Rb 16.53 to
       18.07 (-4.8 to +4.0 % from tt); gm1·Rb 7.01 to 8.14 (-6.5 to +8.7 %
       from tt), outside the +-5 % target, reported in the datasheet (run of
       4843fed, extracted core; model figures)
   * - DR6
     - A trim step proportional to vdd moves a correction C by +-9 % of C
       at 3.0 and 3.6 V, while every row judges 3.3 V.
     - medium
     - The cost is stated; ``trim`` prints the trimmed offset at 3.0 and
       3.6 V for every sample; a supply-independent dV is the first step
       beyond the specification.
     - ``trim`` (``offset_3v0_uv``, ``offset_3v6_uv``); rows
       ``trim_range_corner`` and ``trim_step_corner``
     - fixed: dV from the reference block (D7)
   * - DR7
     - The core-alone row measures a first stage whose x1 common mode is
       set by nothing.
     - high
     - The core bench closes the CM loop with a bench servo on vcmfb (open
       at AC), loads x1 with the second stage's input, holds the
       detector's inputs at vdd/2.
     - ``benches/core.sp`` in ``signoff/core.toml`` (rows ``gain``,
       ``tail``, ``x1d`` on the extracted core)
     - fixed
   * - DR8
     - Start-up timed from 90 % of a 1 ms ramp measures the ramp.
     - high
     - The clock starts when vdd reaches its final value; vocm against the
       instantaneous vdd/2; the bias against its operating-point value.
     - ``startup``, both ramps, every corner; ``tests/test_meas.py``
       (settle tests)
     - fixed
   * - DR9
     - A ``reset`` inside the trim search can land on the zero-current
       state, and a bit flips silently.
     - high
     - Every operating point that ``sign()`` reads checks the bias current.
     - ``tests/test_trim.py`` (a dead source raises, also at a later
       trial); ``trim`` (row ``trim_bias``)
     - fixed
   * - DR10
     - The CM loop shares p2: an error-amp pole at 3x the CM UGF and a CM
       UGF near the differential UGF leave about 50 degrees.
     - high
     - CM UGF <= 0.3·p2, error-amp pole >= 3x the CM UGF, a flat detector
       (Ccm).
     - ``cmloop`` (double injection at vcmfb) at every corner
     - fixed; ``cmfb_pm`` met at every corner

2 Second round (the ratio step, the trim's start-up)
----------------------------------------------------

The findings DR11 to DR14, held on the revised plan after the first cut:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - DR11
     - A filter bypass released when the bias starts cannot settle the trim:
       dV follows vdd through the 1 ms ramp and a 2 ms pole lags it by tens
       of percent; the start-up row breaks 35 to 80 times and ``main`` reads
       the correction low.
     - high
     - No millisecond pole: the gate line is an rhigh filter without a
       capacitor (corner 62 kHz at tt, 37 kHz at ss_cold); the reference
       follows the ramp, and the correction settles about 37 us after a
       1 us ramp at ss_cold.
     - ``startup`` at code 127 judging the differential output (0.5 LSB at
       the input) on both ramps at every corner; ``main.trim_mv`` (row
       ``main_trim``); ``noise`` at code 127
     - fixed: on the run of commit 8d9b59b (extracted core) ``startup`` is
       met at every corner, 36.6 us worst (the correction alone 19 to 37 us
       after the 1 us ramp, at once after the 1 ms ramp); ``main_trim``
       3.69 to 4.46 mV; ``noise_100k`` 14.947 nV/rtHz worst (14.944 with
       the first cut's filter)
   * - DR12
     - The replica's own offset scales every unit (sigma_LSB =
       sigma(Vos_r)/dV): at 1.5 % about 30 % of parts miss the step or the
       range.
     - high
     - Matching from area at M1's inversion level with a longer L: the
       replica is four cross-quad units w=92u l=16u ng=4 at M1's 0.437
       uA/sq (sigma(Vos_r) 0.117 mV, 0.20 % of dV); the L=16u to L=2u
       gm/Id ratio is 0.971 within 0.1 % over tt ss ff sf fs and -40 to
       125 C (a scratch sweep); the mirror forming I_b - I_a at L=80u.
       Estimated sigma_LSB 0.30 %; 0.32 % measured on 40 samples of the
       block bench ``benches/blocks/dac_lsb.sp`` at tt.
     - ``trim`` per sample (``lsb_uv``, ``step_uv``, ``range_mv``);
       ``dac`` at the corners and crossings
     - fixed on 40 samples: ``trim.lsb_uv`` 63.74 to 64.74 uV, sigma
       0.29 %; ``trim.range_mv`` 4.048 mV or more in every sample (run of
       8d9b59b). A sample's largest single step, ``trim.step_uv`` (64.5 to
       76.2 uV), includes the unit sources' carry DNL, which no reference
       removes; the locked step row is judged without mismatch
   * - DR13
     - The replica pair compresses by sqrt(1 - x²), x = dV/(2·Vov1):
       2.7 % at 106 mV, 170 ppm/K over temperature.
     - medium
     - dV = 59.4 mV at 3.3 V: x = 0.141 at tt, 0.17 at ff -40 C; the LSB
       temperature coefficient is +72 ppm/K at tt (the dac bench at -40,
       27, 125 C: 63.74, 64.11, 64.50 uV).
     - ``dac`` at the corners and crossings; the ``model`` bench prints the
       compression x (row ``model_compression``, at most 0.2) and gm_r/gm1
       at every corner
     - fixed: ``dac.lsb_uv`` 64.07 to 64.15 uV at the five corners (run
       of 8d9b59b) and 64.07 to 64.31 uV at the seven crossings with the
       DAC drawn (``make crossings`` on f723167, ``runs/crossings.md``);
       x 0.096 to 0.178
       and gm_r/gm1 0.0686 to 0.0695 at the five corners (``model``, run of
       4843fed, model figures from the extracted core's block simulation)
   * - DR14
     - The ratio step makes the correction a fraction of vdd: a trimmed
       part's DC PSRR is 20·log(3.3 V/C), 58 dB at full scale.
     - medium
     - Accepted for the specification, which has no PSRR row; reported for
       the datasheet at codes 64 and 127; a supply-independent dV is the
       first step beyond the specification.
     - ``psrr`` (``psrr_dc_c64_db``, ``psrr_10k_c64_db``,
       ``psrr_dc_c127_db``, ``psrr_10k_c127_db``) at every corner
     - fixed by the reference block (D7): at code 127 103.6 to 117.1 dB
       at DC and 66.6 to 70.6 dB at 10 kHz over the corners, at code 64
       144 dB or more and 110.5 to 115.3 dB (``psrr`` on 532b29f; 58.3 to
       59.0 dB at code 127 before)

3 Second review of the plan
---------------------------

The case R2.1 of the second review of the plan:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R2.1
     - A bias that never starts can pass the start-up bench: the gain -10
       loop ties the outputs to the bridge's common mode, and a bias judged
       against its own end value is "within 2 %" of a dead current.
     - high
     - Built so from the start: an operating point at the full supply gives
       the bias's value at the corner (itself held to half the design value,
       row ``startup_bias``); each ramp is judged against it, and vocm and
       the bias must hold to the end of the run; a ramp that ends unsettled
       prints its whole window (a failing lower bound).
     - the planted fault ``bias_startup_open`` (the start-up injector's
       gate on its own source nbias, in the netlist and the drawn bias
       alike), run by CI at every corner: on the drawn bias both ramps
       end unsettled at tt, ss_cold and ff_cold (the row reads its whole
       200 us window), the 1 us ramp at ss_hot; at ff_hot the bias starts
       by itself 96.5 us after the 1 us ramp and holds the row (scratch
       run of the startup bench on the patched copy, every corner)
     - fixed; the fault is caught at four of the five corners

4 Third round (beyond the specification, the drawn core)
--------------------------------------------------------

The findings DR15 to DR21, held once the specification was signed off. The
self-trim mode (DR15, DR16, DR18) is built; the assembled macro (DR19) is
not yet:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - DR15
     - Resetting only the outputs between self-trim decisions leaves the
       last integration's charge on Cc, so an LSB/4 residual after a 1 mV
       one strobes the wrong sign at ss_cold.
     - high
     - A second reset switch (sw_x1) shorts x1p to x1n with sw_out.
     - the ``selftrim`` run; the comparator's design bench
       ``benches/blocks/cmp_step.sp`` (residuals of +1 mV, -LSB/4, -1 mV,
       +LSB/4 in turn, schematic)
     - fixed: ``cmp_step`` decides all four right at the five corners
       (wrong = 0); the gain at the LSB/4 strobe equals that at the 1 mV
       strobe within 0.03 %, so no history is left (ss_cold 609.3 V/V at
       both); rerun with the comparator's wire-load estimates on every
       inner node (``signoff sim benches/blocks/cmp_step.toml cmp_step``
       at each corner, on the circuits of 3779f3c): wrong = 0 at all five;
       the ``selftrim`` rows, dvdd first, are met at every corner (CI run
       on 3779f3c, extracted amplifier blocks)
   * - DR16
     - A power-up calibration can run on an unpowered amplifier, and
       latch-type level shifters with both inputs low hold any state.
     - high
     - A vdd-domain ready flag that cal waits for; every level shifter has a
       defined default while dvdd is absent or rst_n is low.
     - the ``selftrim`` run in both supply orders; the ``ready`` and
       ``lshift`` design benches
     - fixed: ``ready`` rises at vdd 2.63 to 2.86 V and 27 to 46 us
       later over the corners (design bench, schematic) and stays low with
       a dead bias; every shifter is held by dvdd_low (high below 0.73 to
       0.92 V of dvdd) at sw_in closed and the others open; the search
       starts only once ready is high. ``selftrim_done`` holds at every
       corner with dvdd first, and with vdd first on both mismatch samples
       at tt (sample 1: code 58, 16.5 uV; sample 2: code 76, 8.1 uV; CI run
       on 3779f3c, and again on a744971). The runs use Gear integration
       with the step capped at 1 us: with the trapezoidal rule they
       stopped on a NaN of the models at points that moved with every
       change (failure log, sections 14 and 16); on mismatch samples
       (``make selftrim-samples``) gear still stops now and then, and a
       second run at a 0.2 us cap stands in (section 17)
   * - DR17
     - A stage2-alone row with x1 driven at a fixed level rails the
       outputs at two of three corners.
     - high
     - The stage2 bench holds x1's common level with a DC servo from the
       output common mode (open at AC), with 5 pF and the detector on each
       output.
     - ``benches/stage2.sp`` in ``signoff/stage2.toml`` at every corner
     - fixed: ``signoff/stage2.toml`` SIGNOFF PASS, gain 44.2 to 45.6 dB
       at the five corners on the extracted block, the output common mode
       within 1 mV of vdd/2
   * - DR18
     - The self-trim run cannot read its result through the bench servo,
       whose time constant holds its t = 0 value.
     - medium
     - ``selftrim`` runs inside ``main``'s gain -10 loop and reads vod/11
       after done.
     - the ``selftrim`` run
     - fixed: ``benches/selftrim.sp`` runs the whole macro in the gain -10
       loop and reads vod/11 from 10 to 20 us after done (CI run on
       3779f3c)
   * - DR19
     - A macro assembled before the self-trim blocks exist has the wrong
       pins, LVS and LEF once they arrive.
     - medium
     - The macro is assembled once the self-trim blocks exist; ``main`` at
       every corner on the fully extracted macro.
     - ``signoff/macro.toml``
     - open: the macro is not assembled
   * - DR20
     - The DAC's divider mixed 0.5 um and 2 um rppd bars: a width bias the
       kit's corners do not vary moves dV about 1.5 % per 10 nm, the whole
       63.0 to 65.0 uV window.
     - high
     - The divider is 222 equal bars (rppd w=1u l=28.7u), its ratio 4/222
       set by counts.
     - a scratch run with every bar's width moved by 10 nm
       (``runs/divider-width.md``); ``dac`` at the corners and crossings;
       ``tests/test_gen_trimdac.py``
     - fixed: the LSB moves by less than 0.001 uV with +-10 nm (1.4 % with
       the mixed divider); ``dac`` range 4.071 to 4.076 mV and step 64.13
       to 64.20 uV at the five corners (run of af5077f, schematic DAC);
       with the DAC drawn, step 64.18 to 64.23 uV at the five corners (CI
       run on 287640f) and LSB 64.07 to 64.31 uV at the seven crossings
       (``make crossings`` on f723167)
   * - DR21
     - The drawn core's ports were labels on the text purpose (no pins in
       the LEF); inp/inn and x1p/x1n left from opposite sides; the loads
       and Rs were mirrored, not common-centroid (centroids 19.5, 50.3 and
       37.4 um apart); Rcm had no end dummies.
     - medium
     - Ports on the pin purpose with pin shapes; inp, inn, x1p and x1n as
       Metal3 stubs on the left edge, mirrored about the pair's tail bus;
       M3A/M4A and M3B/M4B in halves ABBA about the axis with a dummy
       finger at each row end; Rs as a cross-quad with a dummy row over
       and under; a dummy rhigh bar each side of Rcm.
     - ``signoff/core.toml`` (DRC, LVS, LEF, ``gain``, the fault
       ``core_load_via``)
     - fixed: core SIGNOFF PASS with its LEF; the counts
       ``rules.centroid_sets_off``, ``rules.mirror_sets_off`` and
       ``rules.end_dummies_missing`` of ``signoff/core.toml`` (the pair,
       loads, Rs and Rcm declared in ``layout/rules.py``) at zero

5 Review of the signed-off design
---------------------------------

The cases S1 to S6, read on the signed-off design:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - S1
     - The trim search read only the bias current at each operating point,
       so a false point of the macro (seen once at ss, code 5, x1p at
       56 V) would set a bit silently.
     - high
     - Every reading also holds x1p, x1n and both outputs within the
       rails, the output common mode within 50 mV of vdd/2, and at unity
       servo gain |vod| within 20 mV; a failed check fails the sample.
     - ``tests/test_trim_bench.py`` (good, railed, off-centre, dead,
       garbled and missing readings); ``trim`` and ``model``
     - fixed
   * - S2
     - Every bench's bias guard divided v(nr) by the typical Rb, so the
       current printed at the wcs and bcs corners was scaled by Rb's
       +-10 % shift.
     - medium
     - The rig's ``rbmeter`` (a replica of Rb fed 1 uA) gives the corner's
       Rb to every bench and to the trim and model benches; the typed
       value is gone.
     - every bench's ``ib_ua``; the bias bench prints ``ib_nr_ua`` (a
       figure with no row) beside its replica diode's ``ib_ua``, which the
       row ``ib`` of ``signoff/bias.toml`` judges
     - fixed
   * - S3
     - Stale comments: cmfb's and core's notes on the Rs units, and this
       table's start-up fault figure (67 us from the first cut).
     - low
     - Comments mended; R2.1's status gives the fault's figures of the
       current run.
     - reading of the files
     - fixed
   * - S4
     - The datasheet said that no sample exceeds 150 uV at any
       temperature or supply of the ``trim`` bench; that holds for the
       40 samples of the CI run only, and the model sweep's rates
       (``runs/model-sweep.md``) put a few samples in a few hundred above
       150 uV at 125 C or above 1 uV/C.
     - medium
     - Stated as a 40-sample figure beside the model's rates.
     - the datasheet's trim section
     - fixed
   * - S5
     - Nothing checked that ``cells/trimdac.sp`` is its generator's
       output.
     - low
     - A test regenerates it and fails on any difference.
     - ``tests/test_gen_trimdac.py``
     - fixed
   * - S6
     - Cell and bench files opened with summaries of ports, steps and
       results that go stale; Rb was typed into 14 decks.
     - low
     - Files open with their banner alone; results live in the design
       notes and the datasheet, each with its run; Rb is the rig's.
     - reading of the files
     - fixed

6 Fourth round (the drawn blocks as a chip team would take them)
-----------------------------------------------------------------

The findings DR22 to DR30, held once bias, stage2 and cmfb were drawn and the
core redrawn, and the repairs D1 to D6 that came with them:

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - DR22
     - Magic's plain ``lef write`` made each pin a whole net, gave no
       DIRECTION or USE, covered only drawn shapes, left pins inside the
       cell and took stage2's x1p and x1n out of opposite edges.
     - high
     - ``layout/lef.py`` writes each abstract from the drawing: the
       labelled pin boxes alone, DIRECTION and USE from one table a block,
       SIZE the drawn cell, a cover over the whole cell on every metal from
       Metal1 to TopMetal2 cut back at the pins. Every pin box reaches the
       prBoundary (``draw.py`` refuses one that does not); x1p and x1n leave
       one edge side by side in core, stage2 and the DAC.
     - the counts ``rules.lef_pins_no_direction``, ``lef_pins_no_use`` and
       ``lef_pins_no_access`` of every block; signoff's ``lef`` check
     - fixed: the five blocks SIGNOFF PASS with the counts at zero; in a
       scratch copy, USE deleted from stage2's x1p made
       ``lef_pins_no_use`` 1
   * - DR23
     - Nothing but a reading of the scripts checked the matching: LVS merges
       parallel units and drops dummies tied to one rail.
     - high
     - ``layout/rules.py`` finds each gate and resistor body in the GDS by
       what it connects and counts common-centroid sets off by more than
       0.01 um, mirrored sets off their axis, missing end dummies, DAC
       groups off the centre unit and pairs of nets whose extracted
       capacitances differ by more than 2 %; the sets of each block are
       declared once in it.
     - the counts ``rules.centroid_sets_off``, ``mirror_sets_off``,
       ``end_dummies_missing``, ``dac_groups_off``, ``pair_caps_off``;
       ``tests/test_matching.py``
     - fixed: every count zero in the five blocks; in a scratch copy of
       ``layout/bias.py``, XM1 swapped with a K unit made
       ``centroid_sets_off`` 1 and a missing end dummy made
       ``end_dummies_missing`` 1
   * - DR24
     - stage2's servo balanced M5 against M7 whatever their sizes, and
       cmfb's bench held vcms at vref, where a swapped pair balances too.
     - high
     - stage2 rows on its supply current (360 to 480 uA) and x1's servoed
       level (0.62 to 1.5 V); cmfb's second point at vdd/2 + 20 mV and the
       row ``loop_sign`` (vcmfb falls by at least 10 mV); the swapped pair
       is cmfb's planted fault ``cmfb_pair_swap``.
     - ``signoff/stage2.toml``, ``signoff/cmfb.toml`` with its fault
     - fixed: M7/M8 at half width in a scratch copy (netlist and layout,
       LVS clean) read 201 to 202 uA at the five corners and failed the
       supply row; ``loop_sign`` 23.2 to 32.5 mV, and the swapped pair
       (vcmfb rising) is caught
   * - DR25
     - CI's cost grows with every drawn block, and a later machine may
       have 2 cores.
     - medium
     - ``.ci/run`` prints its wall and CPU time; the budget is 30 minutes on
       8 cores and 120 CPU-minutes.
     - ``.ci/run``'s last lines
     - fixed: ``.ci/run`` prints the whole run's and ``make test``'s wall
       and CPU time and leaves them for ``runs/ci.md``
   * - DR26
     - ``make test`` was near 120 CPU-minutes before the DAC was drawn.
     - high
     - The reported-only benches and the 128-code sweep are ``make
       datasheet-benches``; ``dac`` judges step and range by superposition
       with its own row; the faults aim at one-corner rows; the DAC keeps 8
       dummy devices and 4 dummy bars; the operating points of ``trim`` and
       ``dac`` use KLU, and ``startup``, ``main`` and ``supply`` save only
       the nodes they read, with step caps.
     - ``runs/ci.md`` (time by bench); the datasheet's CPU table
     - open: the CI run on 287640f took 1590 s (inside 1800) but 8526
       CPU-s, the ones on ea3acfb and b15883b 7901 and 8156 CPU-s, over
       the 7200 budget; the
       drawn DAC (552 devices, 2094 capacitors) outweighed the cuts, and
       the locked 40-sample trim and the self-trim rows take 70 %; with
       the reference block (D7) the run on f6301ef took 1984 s and
       11393 CPU-s, over both budgets
   * - DR27
     - The model took a device's first terminal as its drain and read the
       DAC's nets by names an extraction does not keep.
     - high
     - ``dac_roles`` finds every role by its gate and either end; vg, vr,
       s0..s6, na, nb, da, db and rt are labelled in the DAC's GDS.
     - ``tests/test_model.py`` (a DAC netlist with swapped terminals);
       ``model`` at every corner with the DAC extracted
     - fixed: the model reads the extracted DAC (``model`` at tt: step
       64.197 uV, yield 100 %)
   * - DR28
     - The trimdac row read ND's current by a device name that extraction
       renumbers.
     - high
     - ``benches/trimdac.sp`` reads it through a bench copy of ND driven
       from the labelled db, its drain held at db by a follower.
     - ``signoff/trimdac.toml``
     - fixed: unit current within 0.08 to 0.22 % of I_ND/128 at the five
       corners; trimdac SIGNOFF PASS
   * - DR29
     - Tests of the GDS, the LEF and the extraction in pytest would run
       before their inputs exist.
     - medium
     - The counts are figures of each block's ``rules`` command bench, held
       at zero; pytest covers the counting code on small known cases.
     - ``signoff/lib/rules.toml``; ``tests/test_matching.py``
     - fixed
   * - DR30
     - Pins fenced off by cover, supply pins of one 0.3 um square, and top
       metals left free under the engine's power ring.
     - medium
     - Pins reach the boundary; vdd and vss are straps (stage2 4 um on
       Metal4 and Metal5 with via arrays, the DAC 6 and 7 um on Metal5);
       the cover takes every metal.
     - ``rules.lef_pins_no_access``; signoff's ``lef`` check
     - fixed
   * - D1
     - ``point_faults`` checked x1p, x1n, outp and outn only, so a false
       operating point inside the DAC (its replica or gate line) would
       pass with a wrong offset.
     - high
     - Every operating point that ``trim`` and ``model`` read also holds
       every node under the macro (read by ``print all``) within the
       rails.
     - ``tests/test_trim_bench.py`` (a reading with one inner node out of
       the rails); ``trim`` and ``model``
     - fixed
   * - D2
     - ``benches/bias.sp`` loaded pbias with 3 of the DAC's 9 pbias gates
       and none of the comparator's or ready's.
     - low
     - The bench loads pbias as the macro does: the 3 x 3 replica tail
       stack, the comparator's tail and ready's three mirrors.
     - ``signoff/bias.toml``
     - fixed: 10.49 uA at tt (``signoff sim``, 8424ed6)
   * - D3
     - ``cells/bias.sp`` said 10 uA in 8u/2u is 1.25 uA/sq.
     - low
     - It is 2.5 uA/sq (1.25 uA/um).
     - reading of the file
     - fixed
   * - D4
     - The README sent a new user to a bench that stops in a fresh clone
       (no GDS yet), and its integration section did not say which views
       exist or what a chip team needs (t pin loads, input range, output
       load, input capacitance, the state at power-up).
     - medium
     - The README says to run ``make layout`` first or use
       ``--schematic`` and where ``signoff sim`` writes; its integration
       section opens with the views and gives those figures from
       ``make datasheet-benches`` and ``dac_tpin``.
     - reading of the README
     - fixed
   * - D5
     - Figures that named no run (a 320-sample run, the slew rate at three
       steps), a table that named a run no file holds, DR13's crossing
       figure from an older record, plot titles that named the core alone,
       and a yield section of the model sweep on the circuits before the
       blocks were drawn.
     - medium
     - The figures without a record are removed; ``runs/ci.md`` holds the
       CI run's tables (``benches/ci_record.py``); DR13 follows
       ``runs/crossings.md``; the plot titles name every extracted block;
       ``make model-sweep`` reruns on today's circuit.
     - ``runs/``; ``tests/test_plots.py``
     - fixed
   * - D6
     - The review table's S2 named a row that no configuration holds; the
       layout scripts opened with floorplan walk-throughs and used literal
       coordinates in later sections.
     - low
     - S2 names the figure as a figure; the walk-throughs and
       ``rules.py``'s header are in ``doc/design.md``; coordinates are
       named values.
     - reading of the files
     - fixed
   * - D7
     - The DAC's range and step followed vdd: 3.70 mV at 3.0 V, 70.4 uV
       at 3.6 V, and no row judged either there.
     - high
     - A Brokaw reference sets dV; rows at each corner's own supply and
       temperature.
     - ``trim_range_corner``, ``trim_step_corner``
     - fixed: 4.03 mV, 64.59 uV at worst
