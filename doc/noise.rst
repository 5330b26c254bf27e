Transient noise and jitter
==========================

The jitter of a stage is simulated with transient noise. Every MOS device whose noise is wanted carries one ``trnoise`` current source across drain and source, sized from a .noise run of that device alone at its operating point. The sources are checked against .noise on two static circuits before they are trusted in a switching one: a delay unit held at its switching point, and the bias cell with the line that it feeds. ``tb/noise.py`` runs every step as a signoff command bench, and ``tb/noisepost.py`` holds the functions that read ngspice's output and compare the results. Neither edits a cell: the noisy netlist is a copy of the bench's own netlist with one source line after every MOS line of the chosen subcircuits.

Sources
-------

Each device is placed alone in a deck with its gate, source, bulk and drain held at the voltages that .op gave in the static case. The drain current passes through a 0 V source, and a CCVS of 1 V/A turns it into a voltage, so the output noise of a .noise run on that voltage is the short-circuit drain-current noise in A²/Hz. Its PSD is fitted over 1/T to 1/(4 NT) with

   S(f) = S_w + K / f^α

in log measure, where T is the length of the run the sources serve and NT their sample interval. The fit stops at 1/(4 NT) because the kit's body-resistance network lets the drain noise of some devices rise above about 10 GHz, which the sampled source cannot carry anyway.

ngspice 45 draws a new Gaussian sample of rms NA every NT and interpolates linearly between samples, and it builds the 1/f part by Kasdin's method from white samples of rms NAMP, as the ngspice manual describes under "Transient noise source" and "Transient noise analysis (at low frequency)". The one-sided PSD of a source is therefore

   S(f) = [2 NA² NT + 2 NAMP² NT / (2 sin(π f NT))^α] sinc⁴(f NT)

with sinc(x) = sin(πx)/(πx). Below the band edge this is S_w + K/f^α when

   NA = sqrt(S_w / (2 NT)),  NAMP = sqrt(K (2π NT)^α / (2 NT)),  NALPHA = α.

At α = 1 NAMP reduces to sqrt(π K), independent of NT. The sinc⁴ factor is the power response of linear interpolation. It is 0.16 at the band edge 1/(2 NT), so every comparison weights .noise by it over the same band. The formula was checked numerically with a white and a 1/f source into 1 Ω, recorded at NT/4, against the PSD above: each decade agreed within 5% for white noise and for 1/f noise at α of 0.8 and 1. Each run of the ``noise`` bench repeats that check at its own NT and α (figures ``source_white_pct`` and ``source_flicker_pct``). A record sampled at NT/2 instead aliases the images of sinc⁴ back into the top of the band and reads up to 60% high near 1/(2 NT), so records are written at NT/4.

A source across drain and source was chosen over a noise voltage in series with the gate because it needs no gm, which is near zero for the starving devices in triode at the unit's switching point, and because the kit places its channel and flicker noise in the drain current. It leaves out what the kit puts elsewhere: gate and body-resistance noise, and the noise of resistors and pnp devices. An AC run that injected a unit current across each device of the unit case in turn, weighted by the device's PSD, gives the .noise of the unit's output within 0.2% up to 10 MHz, 3% low at 100 MHz and 7% to 10% low from 1 to 10 GHz, where the body-resistance noise of the switches enters through their junctions. In the bias cell the resistors and pnp devices carry about 3% of the noise power at VBN.

The kit gives a fully-on device with no drain voltage negative thermal noise, as ``signoff help spec`` warns for nfet_g5v0d10v5. Such a device reads a negative or nan PSD when it is measured alone. Its source is then sized from 4 k T gds, the thermal noise of its channel conductance at its operating point, with no 1/f part, and the bench prints how many devices were sized that way (``devices_by_gds``). In the bias cell with ARM high this was one device at tt (XMQN, the switch that holds VQ at ground, which does not reach the line) and two at ff_cold. A nan or negative PSD in the .noise of a static case itself stops the bench.

Sources belong to a subcircuit definition, so every instance of a cell shares the sizes of the one instance whose operating point was used. Where a netlist holds two definitions of a cell, only the first, which ngspice keeps, gets sources.

Static cases
------------

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Bench
     - Circuit
     - Sources
     - Compared at
   * - ``noise``
     - ``towl_delay_unit`` with its input at the switching point (found by two DC sweeps), a second unit as load, biased from ``towl_bench_bias`` at inom
     - every MOS device, the bench bias included
     - OUT
   * - ``noise_bias``
     - ``towl_bias`` at TUNE = VDD/2 and ARM high, loaded on VBN and VBP by an idle ``towl_line`` (IN low, DSEL at the 25 ns code)
     - every MOS device of ``towl_bias``
     - VBN and VBP

The .noise run writes the contribution of every device, so where only some devices carry sources (the bias case) .noise is summed over those devices alone. The transient records the output at NT/4 after 100 ns of settling. Its power within the band (10 MHz to 1/(2 NT) for the unit, 1 MHz to 1/(2 NT) for the bias cell) is taken from a Hann-windowed periodogram of the whole record, and it is compared with the .noise integral, weighted by sinc⁴, over exactly the bins that the periodogram summed (``variance_pct``). A Welch estimate with four segments is compared the same way in each decade of the band, and the worst decade is ``spectrum_pct``. The bias case needs the lower band edge because the noise of VBN and VBP lies mostly below 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Case
     - NT
     - Run
     - Band
     - Rows (stretch where the cell has no layout)
   * - unit
     - 20 ps
     - 2.5 µs
     - 10 MHz to 25 GHz
     - ``noise_unit_variance`` and ``noise_unit_spectrum``, at most 20%, stretch
   * - bias
     - 1 ns
     - 20 µs
     - 1 MHz to 500 MHz
     - ``noise_bias_variance`` and ``noise_bias_spectrum``, at most 20%, stretch, at tt

Neither ``.option seed`` nor ``setseed`` seeds the Gaussian generator of ``trnoise`` in ngspice 45. Two runs of the same deck with the same seed gave different samples from the first one on, so no two runs draw the same noise and no figure here repeats exactly. The power that the generator realizes also wanders from run to run: the mean square of a unit white source, taken at its own sample times, came out between 0.86 and 1.05 of NA² in 22 runs of 5 to 20 µs, and it drifts by several percent within a run. A white and a 1/f reference source, each into its own 1 Ω, therefore run beside every static case, and the bench prints their realized power (``generator_white_pct``, ``generator_flicker_pct``). The rows judge the comparison with the thermal and 1/f parts of .noise (the latter from the devices' ``1overf`` generators) scaled by those two powers, and the unscaled figures are printed as ``variance_raw_pct`` and ``spectrum_raw_pct``. The scaling follows the generator and cannot hide a missing or doubled source: a record at half the power still reads over 45% off in the tests.

Figures
~~~~~~~

The unit case at every corner on the extracted unit (run U2), and the bias case at tt on the schematic bias cell with the extracted line (run B1):

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 10 10 10 10 12

   * - Case, corner
     - .noise rms (µV)
     - transient rms (µV)
     - decades (ratio)
     - variance (%)
     - spectrum (%)
     - raw variance (%)
     - generator, white and 1/f (%)
     - transient (s)
   * - unit, tt
     - 2189
     - 2129
     - 1.02, 1.06, 0.98
     - 3.3
     - 6.3
     - 5.4
     - +0.8, -4.6
     - 144
   * - unit, ss_hot
     - 2293
     - 2222
     - 0.97, 0.98, 0.99
     - 7.2
     - 2.7
     - 6.1
     - +1.6, +0.6
     - 161
   * - unit, ff_cold
     - 2177
     - 2186
     - 1.01, 1.03, 1.00
     - 1.2
     - 3.3
     - 0.8
     - +4.1, -3.5
     - 130
   * - unit, sf_cold
     - 1445
     - 1429
     - 0.95, 0.99, 1.00
     - 2.0
     - 5.1
     - 2.1
     - -2.1, -6.1
     - 146
   * - unit, fs_hot
     - 2658
     - 2723
     - 1.07, 1.00, 0.98
     - 7.1
     - 7.1
     - 4.9
     - -4.7, +2.6
     - 143
   * - bias, tt, VBN
     - 89.3
     - 99.5
     - 1.22, 1.04, 0.96
     - 29.6
     - 37.5
     - 32.7
     - +2.4, +2.1
     - 1368
   * - bias, tt, VBP
     - 95.0
     - 109.4
     - 1.37, 1.01, 0.97
     -
     -
     -
     -
     -

The decades of the unit case are 10 MHz to 100 MHz, 100 MHz to 1 GHz and 1 GHz to 25 GHz, and those of the bias case 1 MHz to 10 MHz, 10 MHz to 100 MHz and 100 MHz to 500 MHz. The unit rows hold at every corner with the worst variance at 7.2% and the worst decade at 7.1%. The sources were fitted within 2.1% at every corner. Before the references were added, nine runs of the unit case spread from -18% to +12% in variance. That is the generator's wander together with the estimate's own spread, which is 5% for the variance and 5%, 3% and 1% for the three decades (thirty Gaussian records with the unit's .noise spectrum).

The bias case misses both of its rows at tt (stretch rows, so they gate nothing, and ``unbuilt:study:noise_sources`` stays open). The transient reads 20% to 50% above .noise between 0.5 and 4 MHz and agrees within 7% from 4 MHz to 500 MHz. Three checks bound the cause:

* An AC run that injected a unit current across each of the 75 devices of the bias cell in turn, weighted by the PSD that sized its source, sums to the .noise of the bias devices at VBN within 0.1% from 100 kHz to 100 MHz, so the sizing and the form of the sources reproduce .noise in the small-signal sense.
* A 1 nA sine at 2 MHz across XMP3 in a transient gives the AC gain to VBN and VBP within 0.1%, so the circuit responds linearly in the transient.
* Forty Gaussian records with the .noise spectrum of VBN give the variance estimate a spread of 8.5% and the 1 MHz decade one of 8.6%, so the excess is about three standard deviations.

The 1/f reference of that run also read 20% high between 0.8 and 4 MHz. The excess therefore looks like a low-frequency fault of ngspice's generator with some 75 sources at NT = 1 ns, but it is not resolved, and a second run to repeat it was not made.

Stage jitter
------------

The ``jitter`` bench runs ``towl_stage`` at the 25 ns code (DSEL = code25) from ``towl_bias`` at TUNE = VDD/2 and ARM high, with GATE low and the SPAD of ``tb/spad.spice`` idle, and sends 27 pulses of 3.5 ns into VIN every 40 ns. It reads the delay from VIN to VOUT at VDD/2 for each pulse from ngspice's own time points, subtracts each pulse's delay in a quiet run of the same deck, and takes the rms over the last 23 pulses. The first 4 are left out because the bias lines settle over them (``quiet_settling_ps``), and a noisy run settles differently from the quiet one, which the subtraction cannot remove. The counts are chosen under Run length and statistical error below. The quiet run is solved with KLU and the noisy runs with Sparse 1.3. The bench fails when a pulse gives no output edge or two in its slot.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Figure
     - NT
     - Sources
   * - ``local_ps``
     - 200 ps
     - every MOS device of the 59 delay units, sized at the unit's switching point as in the ``noise`` bench
   * - ``bias_ps``
     - 500 ps
     - every MOS device of ``towl_bias``, sized at its operating point in the ``noise_bias`` case
   * - ``stage_rms_ps``
     -
     - sqrt(local_ps² + bias_ps²), the two sets being independent

NT of the local run is set by the noise band of the unit's output rather than by its edge. From the unit's .noise, the output noise from 1/T to 1/(2 NT) falls by 3% (rms) from NT = 25 ps to 100 ps and by 7% at 200 ps, while the run's cost follows the number of samples. The bias run can use 500 ps because the noise of VBN and VBP lies below 100 MHz. A reference white source runs with each noisy stage run, and the bench fails if it ever holds its value, which ngspice's current sources do when another breakpoint displaces a sample time. The pulse edges are placed off the noise grid for that reason.

The hand check compares the edge jitter of unit 20 in the local run (its output crossing against its input crossing, less the quiet run's) with σt = σv / slope, where σv is the .noise output of a unit at its switching point over the band of the run, 1/(27 x 40 ns) to 1/(2 NT) with the sinc⁴ weight, and the slope is that of the unit's output at VDD/2 in the quiet run. Row ``jitter_hand_check`` allows 30%. Only the delay units carry local sources. Node X, the mux, the restorer and the front end do not, so ``local_ps`` leaves their share out.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 12 10 10 10 16

   * - Corner
     - delay (ns)
     - local (ps)
     - bias (ps)
     - stage rms (ps)
     - unit edge (ps)
     - hand (ps)
     - hand check (%)
     - wall, quiet + local + bias (s)
   * - tt (J4)
     - 20.82
     - 10.5
     - 2.2
     - 10.8
     - 1.16
     - 1.45
     - 20
     - 207 + 658 + 344
   * - ss_hot (J2)
     - 28.30
     - 10.9
     - 16.9
     - 20.1
     - 1.33
     - 2.31
     - 42
     - 224 + 644 + 336
   * - ff_cold (J2)
     - 15.08
     - 7.7
     - 8.2
     - 11.3
     - 6.48
     - 1.00
     - 550
     - 247 + 718 + 373
   * - sf_cold (J3)
     - 22.38
     - 7.8
     - 66.7
     - 67.1
     - 0.64
     - 1.15
     - 44
     - 201 + 637 + 274
   * - fs_hot (J3)
     - 22.03
     - 8.9
     - 24.9
     - 26.4
     - 1.37
     - 1.76
     - 22
     - 210 + 685 + 354

Runs J2 and J3 sent 40 pulses with the bench as it was before the warm-up was left out, and their figures above were read again from their saved waveforms with the committed ``jitter_figures`` (8 pulses left out, 32 counted). The figures they printed themselves over all 40 pulses were 18.7 to 58.9 ps local and 22.8 to 67.9 ps bias, inflated by the settling.

At tt (J4, 48 pulses, 40 counted) the stage jitter is 10.8 ps, 10.5 ps local and 2.2 ps from the bias cell, and ``stage_jitter`` (at most 40 ps, stretch) is met there. The quiet delays settle by 0.2 ns over the first pulses and then stay within 0.25 ps. The first tt run (J1, 40 pulses, none left out) printed 30.1 ps local and 29.5 ps bias, which was the settling.

The figures of the other corners are not yet a measure of the design, for reasons found in the runs. The quiet run itself has single pulses that move by 3 to 34 ps against their neighbours (at sf_cold), and at ff_cold every fifth pulse moves by 11 ps, so the time step (at most 200 ps, with ngspice's default tolerances) leaves a numerical spread of some picoseconds that differs between the quiet and the noisy runs. At sf_cold the bias-only delays fall into two groups about 150 ps apart rather than spreading like noise, which points to a discrete effect in the stage or in the solver rather than to the bias noise. The hand check meets 30% at tt and fs_hot and misses at ss_hot (42%), sf_cold (44%) and ff_cold (550%, where the unit's edge jitter of 6.5 ps is out of line with every other corner). The coherence study below points to the cause: a fast output edge crossed between time points that lie up to 200 ps (quiet and local runs) or 500 ps (bias runs) apart is interpolated with an error of tens of picoseconds. Runs with a tighter time step are needed at those corners before the row is read as met or missed.

A jitter run of one corner took 19 to 23 minutes on one core of the shared machine in J2 to J4, about half of it in the local run, so the bench alone needs well over the 40 minutes of CI at the five corners. The noisy runs cost 4 to 5 time steps for every noise sample.

Every run above used the first bias cell of this issue (commit 435a0a8), whose core was W 4, L 4 with a 10 x 10 um filter capacitor. The core was then enlarged for mismatch and cut back for start-up (``doc/bias.rst``), and the present cell has a core of W 8, L 4 nfets and W 1, L 8 pfets with a 4 x 4 um filter. The clean-clone CI run C5 (``.ci/run`` at 800d35b) ran ``noise_bias`` and ``jitter`` at tt on it:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - first cell (B1, J4)
     - present cell (C5)
   * - bias case, variance and worst decade (%)
     - 29.6, 37.5
     - 11.0, 10.4
   * - local jitter (ps)
     - 10.5
     - 9.1
   * - jitter from the bias cell (ps)
     - 2.2
     - 68.2
   * - stage jitter (ps)
     - 10.8
     - 68.8
   * - hand check (%)
     - 20
     - 29.7

The bias case now agrees with .noise, and ``stage_jitter`` (at most 40 ps, stretch) is missed at tt by the present cell. Its core and copies are pfets of 8 um² in strong inversion at 0.19 and 0.36 uA, whose flicker noise reaches the line current unfiltered below the 1 MHz or so of the copies' RC, while the first cell's W 4, L 4 pfets had twice the area. The first cell met the jitter but not the mismatch row (``doc/bias.rst``), and the cell between them did not start in time. Holding all three needs more core and copy area with a start-up that copes with the copies' gate load, which is open. The ``jitter`` bench runs at tt only and leaves the other corners without a figure, because a corner takes some 20 minutes and its figures there need a tighter time step first.

Time-of-arrival uncertainty
---------------------------

``towl toa`` evaluates both laws of ``doc/sizing.rst``. With the stage jitter of the first cell (J4 at tt, 10.5 ps local and 2.2 ps from the bias cell), the 64 ps of the SPAD model from the configuration and an injection jitter that is not simulated yet, the worst position is j = 0 for every length:

.. list-table::
   :header-rows: 1

   * - Stages
     - column law, injection 60.4 ps (ps)
     - published law, same inputs (ps)
     - column law, injection 30 ps (ps)
   * - 4
     - 90.9
     - 89.9
     - 74.3
   * - 8
     - 94.5
     - 92.5
     - 78.7
   * - 16
     - 103.7
     - 97.3
     - 89.4

With the present cell's figures of C5 (9.1 ps local, 68.2 ps from the bias cell, ``towl toa --local-ps 9.08 --bias-ps 68.2 --inj-ps 60.4``) the column law gives 287, 553 and 1095 ps for 4, 8 and 16 stages, far over the 150 ps of ``toa_sigma``, because the bias part is counted as coherent over every stage. The 60.4 ps is the published camera's injection jitter and the 30 ps the budget of ``doc/architecture.rst``. The published law takes σ(τd) as the root sum of the local and bias parts. The figures were made with ``towl toa --local-ps 10.5 --bias-ps 2.2 --inj-ps 60.4`` and ``--inj-ps 30`` at commit 7e71e03. The SPAD term dominates, and the bias part is counted as fully coherent, which the coherence study has not settled. The row ``toa_sigma`` belongs to the 8-stage column and waits for it.

Shared bias noise
-----------------

VBN and VBP are common to every stage, so a bias fluctuation slower than a pulse's transit moves all the stages that the pulse crosses the same way, and its part of the delay through k stages should grow like k rather than like sqrt(k). The ``coherence`` bench (``make bias-coherence``, tt only, not part of CI) drives a chain of stages from one ``towl_bias`` with sources in the bias cell alone and reads the bias jitter of the delay from VIN to the output of each stage, against a quiet run of the same chain.

Run C1, on a chain of two stages with 28 pulses (20 counted), gave 18.7 ps through one stage and 4.0 ps through two, a growth of 0.21. That answers neither law. The output of the first stage in the chain drives only the next stage's NOR, so its edge is far faster than the 20 fF-loaded output of the jitter bench, and the bias runs step at up to 500 ps. The crossing of that edge is then interpolated between time points too far apart, and its error enters the one-stage delay and cancels from the two-stage one. The 4.0 ps through two stages is therefore the better figure, and it is well below the 13 ps a stage that the budget allows for the shared part. Whether the shared part adds like k or like sqrt(k) is not settled by these runs.

Run length and statistical error
--------------------------------

Every transient-noise figure comes from one draw of the sources, and ngspice 45 makes a new draw in every run, so each figure carries a statistical error that falls only with the length of its record. The lengths are chosen so that the error (1σ) of every figure is at most a third of what its row allows where the row gates, after the systematic part seen so far, and at most half where it is a stretch row. An exact method then stays within a gating row at three standard deviations and within a stretch row at two, and a longer record buys nothing that the rows can use. The stretch rows take the looser bound because CI must end within 60 minutes on two cores and the jitter bench is the longest bench of the run.

.. list-table::
   :header-rows: 1
   :widths: 12 22 20 26 20

   * - Bench
     - Figure
     - Row
     - Expected statistical error (1σ)
     - Record
   * - ``noise``
     - ``variance_pct``, ``spectrum_pct``
     - 20%, stretch, every corner
     - 7.2% for the variance, 8.2%, 3.8% and 1.4% for the three decades
     - 2.5 µs (5 µs before)
   * - ``noise_bias``
     - ``variance_pct``, ``spectrum_pct``
     - 20%, stretch, tt
     - 7.8% and 12.0% for the variance of VBN and VBP, 9.7% and 11.2% for their 1 MHz decade
     - 20 µs, as before
   * - ``jitter``
     - ``unit_edge_ps``, hence ``hand_check_pct``
     - 30%, stretch
     - 1/sqrt(2n), 14.7% at n = 23
     - 27 pulses, 4 left out, 23 counted (48, 8 and 40 before, 54, 4 and 50 in runs N12 to N17)
   * - ``jitter``
     - ``local_ps``
     - ``stage_jitter``, 40 ps, stretch
     - 14.7% at n = 23
     -
   * - ``jitter``
     - ``bias_ps``
     - ``stage_jitter``
     - 14% to 19% at n = 50 and at n = 40, not sampled at n = 23
     -

The errors of the static cases come from Gaussian records drawn with the .noise spectrum of each case (the unit case of N10, 60 records, and the bias case of N11, 100 records) and read by the bench's own ``compare``. Those of the pulse counts come from the same kind of record, with the spectra of the unit (N10) and of VBN and VBP (N11), sampled once a pulse, 400 times for each count. The unit figures agree with the thirty records of the static cases above. They all fall as 1/sqrt(T).

The unit rows were chosen as gating rows at every corner, and the sources read up to 3% low against .noise near 100 MHz (Sources), so three standard deviations must stay within 17%. That allows 5.7%. The 10 MHz decade carries 5.8% at 5 µs and 6.6% at 4 µs, so the record was 5 µs. Since the rows became stretch rows they take half their limit, 10%, and the record is 2.5 µs, where the errors grow by the square root of two to 7.2% for the variance and 8.2%, 3.8% and 1.4% for the decades. The sources are still sized over the band of 5 µs. Run U10 gave 1.9% for the variance and 4.6% for the worst decade at tt with the shorter record, whose transient took 52 s of CPU time against some 100 s at 5 µs.

Within the band, 1 to 4 MHz carries 38% of the noise power of VBN and 65% of that of VBP (N11), so few bins carry most of it. At 20 µs the worse of the two outputs had a 90th percentile of 18.7% for the variance and 20.2% for the worst decade. The records of VBN and VBP were drawn independently, which makes the worse of the two a little worse than in the circuit. A third of 20% would need about 65 µs, and a transient of 20 µs already takes 18 to 23 minutes of the 25 that the bench allows it (B1, N11, N13), so the record stays at 20 µs and the two rows of the bias case depend on the draw. They are stretch rows and gate nothing, and each of N11, N13 and N21 below missed one of them.

The delays of the local run are nearly independent from pulse to pulse, and the rms of n of them is off by about 1/sqrt(2n). The hand check rests on that rms alone, so 23 pulses hold its two standard deviations to its 30%, and 50 would hold three. The hand check also reads 23% on average (J4 20%, C5 29.7%, and the mean of the four runs below), a systematic part that leaves its row hanging on the draw at any count that the bench can pay for. The bias part behaves differently. Its noise lies below a few MHz, every pulse sees nearly the same bias error as its neighbours, and more pulses hardly help: the sampled records give 14% (VBN) and 19% (VBP) at 50 counted and the same at 40. The bias runs also show single pulses and groups of pulses 130 to 200 ps below their median, so ``bias_ps`` spreads more than a Gaussian figure would (below).

The warm-up was set from the runs at tt. The quiet delays lie 199.5, 6.4, 0.8, 0.25 and 0.10 ps below the last one over the first five pulses (the same in every run). The noisy local runs settle more slowly. Over the first five pulses of N10, N12, N16 and N17 they read 70 to 95, -47 to -52, -2 to -44, -9 to -20 and +9 to -19 ps from the mean of the later pulses, against an rms of 8.5 to 9.0 ps. The fourth pulse is still 14 ps low on average, three standard errors, and the fifth 6 ps, about one, so four pulses are left out. Counting the fifth with such an offset would add about 0.5% to ``local_ps``.

Repeated runs
~~~~~~~~~~~~~

The rows' figures of four jitter runs, three unit runs and three bias-case runs at tt, with the mean and the standard deviation (sd) of the runs at the present counts. N12, N16 and N17 are also read again from their waveforms with the former counts (48 pulses, 8 left out), which shows the two forms on the same draws.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 10 11 11 10 14

   * - Run
     - Pulses (counted)
     - local (ps)
     - bias (ps)
     - stage rms (ps)
     - unit edge (ps)
     - hand (ps)
     - hand check (%)
   * - N10
     - 48 (40)
     - 8.88
     - 53.8
     - 54.5
     - 1.17
     - 1.47
     - 20.4
   * - N12
     - 54 (50)
     - 8.59
     - 82.9
     - 83.4
     - 1.04
     - 1.48
     - 29.8
   * - N16
     - 54 (50)
     - 9.16
     - 37.6
     - 38.7
     - 1.38
     - 1.48
     - 6.7
   * - N17
     - 54 (50)
     - 8.85
     - 47.0
     - 47.8
     - 0.96
     - 1.48
     - 35.2
   * - N12, N16, N17
     - mean, sd
     - 8.87, 0.29
     - 55.8, 23.9
     - 56.6, 23.6
     - 1.12, 0.22
     -
     - 23.9, 15.2
   * - N12, N16, N17 read again
     - 48 (40)
     - 8.35, 9.19, 9.19
     - 87.8, 39.3, 49.5
     - 88.2, 40.4, 50.3
     - 1.07, 1.22, 0.92
     - 1.47
     - 26.9, 17.1, 37.7

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 26 18 18

   * - Run
     - variance (%)
     - spectrum (%)
     - decades (ratio)
     - generator, white and 1/f (%)
     - transient, wall and CPU (s)
   * - unit, N18
     - 9.6
     - 6.4
     - 1.06, 1.05, 1.00
     - +2.9, -1.7
     - 87, 86
   * - unit, N19
     - 9.0
     - 11.1
     - 1.11, 1.03, 1.00
     - -4.9, -0.8
     - 99, 99
   * - unit, N20
     - 1.1
     - 4.9
     - 1.05, 0.96, 1.01
     - +1.4, -0.3
     - 124, 123
   * - unit, mean and sd
     - 6.6, 4.7
     - 7.5, 3.2
     -
     -
     -
   * - bias, N11, VBN
     - 21.0
     - 17.0
     - 1.01, 0.96, 0.97
     - +5.5, +0.6
     - 1073, 938
   * - bias, N11, VBP
     -
     -
     - 0.83, 1.09, 0.98
     -
     -
   * - bias, N13, VBN
     - 10.2
     - 24.0
     - 1.03, 1.01, 0.95
     - +3.9, -1.5
     - 1375, 1324
   * - bias, N13, VBP
     -
     -
     - 1.24, 0.90, 1.01
     -
     -
   * - bias, N21, VBN
     - 20.0
     - 17.8
     - 1.01, 1.04, 0.98
     - -4.2, +6.7
     - 1155, 1153
   * - bias, N21, VBP
     -
     -
     - 0.82, 1.08, 0.96
     -
     -
   * - bias, mean and sd
     - 17.1, 6.0
     - 19.6, 3.8
     -
     -
     -

The unit figures spread as the Gaussian records predict (sd 4.7 and 3.2 points against 5.1% and 5.8%), and every unit run met both rows. At the other corners they spread more. At sf_cold the variance read 0.1% in R0, 15.9% in the clean-clone run C11 and 24.6% in C10, which missed ``noise_unit_variance`` and failed that CI run, and at ff_cold it read 6.6, 2.3 and 16.5%. trnoise draws anew in every run, so the unit rows are stretch rows until the method is repaired together with the bias cell and its figures repeat, and a draw no longer decides a CI run. The bias case's VBP read 0.83, 1.24 and 0.82 of .noise in its 1 MHz decade (sd 24%), against the 11% that the records give. N11 and N21 missed ``noise_bias_variance`` (21.0% and 20.005%) and N13 missed ``noise_bias_spectrum`` (24.0%), so with the same deck either row can be met or missed. The three runs are of three commits whose bias case differs only in the CPU accounting that d5430e9 added.

The jitter figures spread in three ways. ``bias_ps`` spread from 38 to 83 ps (sd 43% of the mean) against the 14% to 19% of a Gaussian bias error, and N16 met ``stage_jitter`` (38.7 ps, at most 40) while N12 read more than twice the limit (83.4 ps), so that row depends on the draw at tt. The counted bias delays have a heavy tail (excess kurtosis up to 4), with single pulses and groups of pulses 130 to 200 ps below their median, much as at sf_cold above. The hand check spread from 6.7% to 35.2% (sd 15 points), twice the 7.6 points that the 1/sqrt(2n) of its unit edge gives at a ratio of 0.76, and it was met in two runs and missed in one. ``local_ps`` spread by only 3%, a third of what 50 independent delays give, and its delays are not Gaussian: the excess kurtosis was -0.9 to -1.2 in all four runs (-1.2 for a uniform spread, 0 for Gaussian noise, with a standard error of 0.7 for 50 samples), the values cover 30 to 36 ps, and the mean shift against the quiet run was -242 to -245 ps in every run. Most of ``local_ps`` therefore behaves as a numerical error rather than as transient noise, and its counted pulses cannot lower it. Its source was not found. The output crossings of the noisy runs lie between time points 20 to 55 ps apart and those of the quiet run 135 to 140 ps apart (N12), and the quiet delays repeat within 0.1 ps, so the quiet run's own interpolation error is the same for every pulse and leaves the rms. The time grids are left as they are until the method is repaired together with the bias cell.

Cost
~~~~

The machine was shared by several other runs throughout, so a run's wall time was up to 2.5 times its CPU time and the CPU time of one deck varied by 40% between runs (the transient of the bias case took 938 s in N11 and 1324 s in N13). The time points that ngspice accepted do not depend on the load and measure the cost better. The bench prints the CPU time of each run (``*_cpu_s``, and ``cpu_s`` for the whole bench) since d5430e9. Before that, the CPU times below were sampled from /proc every 2 s while the runs went on, and the quiet run of N10, which ended before sampling began, is represented by N15 (its deck again with Sparse 1.3).

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 22 22

   * - Bench and run
     - Commit
     - quiet, points and CPU (s)
     - local, points and CPU (s)
     - bias or transient, points and CPU (s)
   * - ``jitter``, N10 and N15
     - 1447296
     - 10764, 227 (Sparse)
     - 44735, 573
     - 20844, 252
   * - ``jitter``, N12
     - 99478ab
     - 12101, 193 (KLU)
     - 50244, 875
     - 23482, 324
   * - ``jitter``, N16
     - 99478ab
     - 12101, 187 (KLU)
     - 50251, 823
     - 23385, 353
   * - ``jitter``, N17
     - 99478ab
     - 12101, 210 (KLU)
     - 50201, 755
     - 23403, 279
   * - ``noise_bias``, N11
     - 1447296
     -
     -
     - 938
   * - ``noise_bias``, N13
     - d5430e9
     -
     -
     - 1324
   * - ``noise_bias``, N21
     - 99478ab
     -
     -
     - 1153
   * - ``noise`` at tt, R0
     - 1447296
     -
     -
     - 104
   * - ``noise`` at tt, N18 to N20
     - 99478ab
     -
     -
     - 86, 99, 123

The three transients of the jitter bench accept 12.4% more points at 54 pulses than at 48, which is the ratio of their lengths (2.17 against 1.93 µs). The jitter bench took 1115 s of wall time in N10 and 1259 to 1406 s of CPU time in N12, N16 and N17. At 27 pulses its transients are 1.09 µs long (FIRST plus 27 x 40 ns), half of those of N12, N16 and N17, so the bench should take about half their time. The clean-clone CI run of ``doc/architecture.rst`` (Budgets) gives its time at that count. The ``noise`` and ``noise_bias`` benches keep their records and cost what they did. In the reference run R0 of 1447296 (the whole of ``signoff run`` on the shared machine), the local run of ``jitter`` and the transient of ``noise_bias`` at tt stopped at the 25 minutes that ``tb/noise.py`` allows one ngspice run, after 554 s and 496 s of CPU time, so R has no figures for those two benches.

Solver
~~~~~~

The quiet run of the jitter bench is solved with KLU (``.options klu``). On the quiet deck of N10, KLU (N14) and Sparse 1.3 (N15) accepted the same 10764 time points and gave every delay within 0.01 fs. Every figure that the quiet run sets came out the same to the printed digit: ``delay_ns`` 20.6221, ``quiet_settling_ps`` 199.454, ``quiet_spread_ps`` 0.102693 and a slope of 1.93469 V/ns with four pulses left out. With the former eight left out, ``quiet_spread_ps`` differed in its sixth digit (0.0405944 and 0.0405957). Run one after the other with ``rusage all`` (N22 and N23), the deck spent 13.4 s factoring and 4.1 s solving with KLU against 20.9 s and 7.2 s with Sparse, out of 153 s and 181 s in all. The device load, the same code in both, took 113 s and 132 s, so most of the difference in the totals was the machine's load, and KLU saves about 11 s, some 6% of the quiet run.

The noisy runs keep Sparse 1.3. No two of them draw the same noise, so the two solvers cannot be compared on them figure by figure. The sizing runs (DC sweeps, operating points and .noise) take seconds together and were left as they are.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 52 26 14

   * - Run
     - Command
     - Commit
     - Date
   * - U2
     - ``signoff sim signoff/towl.toml noise --corner tt,ss_hot,ff_cold,sf_cold,fs_hot -j 1 --out build/sim_noise_U2``
     - 768f482
     - 2026-12-21
   * - B1
     - ``signoff sim signoff/towl.toml noise_bias --corner tt -j 1 --out build/sim_noise_noise_bias_tt``
     - 79fe44b
     - 2026-12-21
   * - J2
     - ``signoff sim signoff/towl.toml jitter --corner ss_hot,ff_cold -j 1 --out build/sim_noise_jitter_B``, figures read again with d9e1204
     - e25b4d3 at ss_hot, 768f482 at ff_cold (the same jitter code)
     - 2026-12-21
   * - J3
     - ``signoff sim signoff/towl.toml jitter --corner sf_cold,fs_hot -j 1 --out build/sim_noise_jitter_C``, figures read again with d9e1204
     - 768f482
     - 2026-12-21
   * - J1
     - ``signoff sim signoff/towl.toml jitter --corner tt -j 1 --out build/sim_noise_jitter_tt``
     - 909c013
     - 2026-12-21
   * - J4
     - ``signoff sim signoff/towl.toml jitter --corner tt -j 1 --out build/sim_noise_jitter_T``
     - d9e1204
     - 2026-12-21
   * - C1
     - ``make bias-coherence``
     - d9e1204
     - 2026-12-21
   * - C5
     - ``.ci/run`` on a clean clone with an empty HOME, which runs ``signoff run signoff/towl.toml``
     - 800d35b
     - 2026-12-21
   * - R0
     - ``signoff run signoff/towl.toml``, the reference run of the whole project on the shared machine
     - 1447296
     - 2026-12-21
   * - N10
     - ``signoff sim signoff/towl.toml jitter --corner tt -j 1 --out build/sim_N10``
     - 1447296
     - 2026-12-21
   * - N11
     - ``signoff sim signoff/towl.toml noise_bias --corner tt -j 1 --out build/sim_N11``
     - 1447296
     - 2026-12-21
   * - N12, N16, N17
     - ``signoff sim signoff/towl.toml jitter --corner tt -j 1 --out build/sim_N12`` (N16, N17)
     - 99478ab
     - 2026-12-21
   * - N13
     - ``signoff sim signoff/towl.toml noise_bias --corner tt -j 1 --out build/sim_N13``
     - d5430e9
     - 2026-12-21
   * - N14, N15
     - ``ngspice -b quiet.sp`` on the quiet deck of N10, with ``.options klu`` (N14) and as it was (N15)
     - 1447296
     - 2026-12-21
   * - N18, N19, N20
     - ``signoff sim signoff/towl.toml noise --corner tt -j 1 --out build/sim_N18`` (N19, N20)
     - 99478ab
     - 2026-12-21
   * - N21
     - ``signoff sim signoff/towl.toml noise_bias --corner tt -j 1 --out build/sim_N21``
     - 99478ab
     - 2026-12-21
   * - U10
     - ``signoff sim signoff/towl.toml noise --corner tt`` with the unit record at 2.5 µs
     - 3039505 with that record
     - 2026-12-21
   * - N22, N23
     - the decks of N14 and N15 with ``rusage all``, one after the other
     - 1447296
     - 2026-12-21

The AC injection and sine decks of the bias case were generated from B1's netlist with the bias case of ``tb/noise.py``, and the Gaussian records and the source checks were made with numpy and ngspice from the same functions. None of them is committed. The Gaussian records and the sampled pulse trains of Run length and statistical error were made with numpy from ``compare`` and the spectra of N10 and N11, and their scripts are not committed either. The earlier unit figures quoted above come from run U1 (the command of U2 at f902339) and from runs of the working tree before f902339 and a97d533.

Not run
-------

* The bias case at ss_hot, ff_cold, sf_cold and fs_hot (its rows are limited to tt), and a second run at tt to repeat its miss.
* Jitter runs with a tighter time step, which the numerical spread above calls for, and J2 and J3 again with the present counts.
* The settling of the coherence chain, so that study keeps its 8 pulses of warm-up, and a third run of the bias case at one commit.
* The coherence study on 4 or 8 stages. A first run of 4 stages with 40 pulses timed out after 25 minutes in its quiet run, and a second was stopped after 42 minutes, so C1 covers 1 and 2 stages only.
* Local sources in node X, the mux, the restorer and the front end, and sources for the resistors and pnp devices of the bias cell.
* Transient noise of a whole column for the worst-position row.
