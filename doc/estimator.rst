Code-density estimator
======================

The converter is tested by the code-density method of Parthasarathy, Jin, Kuyel, Price, Chen and Geiger ("Experimental Evaluation and Validation of a BIST Algorithm for Characterization of A/D Converter Performance"). Two stimuli go through the flash one after the other. The first is a rising curve that need not be linear, such as an RC charging curve, and the second is the same curve shifted by a constant alpha. From the two code histograms we recover every transition level and alpha itself, and from the transitions the INL and DNL. Neither the shape of the curve nor the size of the shift has to be known, so the stimulus can be made on chip from a capacitor, a current and a switch.

``eucrest/bist`` holds the whole loop in Python:

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Contents
   * - ``stimulus.py``
     - RC charging curve of a given linearity in bits, its shifted copy, a linear ramp, and the span and sample count that cover a converter
   * - ``converter.py``
     - behavioural flash over a list of transitions, with Gaussian comparator noise from a seeded generator and the bubble correction
   * - ``histogram.py``
     - histograms, running sums, endpoint INL, the INL of a linear ramp, and the largest error between two INL lists
   * - ``estimator.py``
     - the alpha-first solution and the L2 solution
   * - ``loop.py``
     - both stimuli and the ramp through the flash, then both estimates and the references
   * - ``paper.py``
     - the paper's simulated 10-bit study (bench ``paper``), the 20-converter and averaging runs and the timing
   * - ``sweep.py``
     - the 5-bit shift sweep
   * - ``check.py``
     - ``make check-estimator``

Every figure below is in LSB of the endpoint line, as the specification defines INL.

Notation
--------

The converter has M = 2^N codes, 0 to M-1. Transition T(i) is the lowest input that gives code i, for i = 1 to M-1, so code j lies between T(j) and T(j+1) and has the width W(j) = T(j+1) - T(j). The ideal transition is I(i) = i LSB and Psi(i) = T(i) - I(i), so W(j) = 1 + Psi(j+1) - Psi(j).

The stimulus f(t) is sampled at t = 0, 1, 2 and so on. C'(j) and C''(j) are the counts of code j for the first and second stimulus. The running sum S'(i) = C'(0) + ... + C'(i-1) is the number of samples below T(i), so the first stimulus crosses T(i) at sample S'(i), to within one sample. S''(i) is the same for the second stimulus. The paper numbers its bins from 1, so its sum of C(j) for j = 1 to i is our S'(i), and its bin i is our code i-1.

Derivation
----------

Equations 2 and 3
~~~~~~~~~~~~~~~~~

At the sample where the first stimulus crosses a transition, f equals that transition (the paper's equation 2)::

    f(S'(i)) = I(i) + Psi(i)                                  (2)

The paper's equation 3 is the same statement for the second stimulus::

    f(S''(i)) = I(i) + Psi(i) + alpha                         (3)

Here f is still the first stimulus. At sample S''(i) the second stimulus equals T(i) while the first equals T(i) + alpha, so the second stimulus is f(t) - alpha. **A positive alpha is a second stimulus that lies alpha below the first** and reaches every transition later, so S''(i) > S'(i). We keep this sign throughout: ``stimulus.shifted`` subtracts alpha, and both solutions return alpha in this sign. The paper's experiment says that its shift was added to the first signal, which in the sign of equation 3 is a negative alpha. A negative alpha is handled in the same way, because every step below holds for either sign.

The half sample by which a crossing precedes its running sum on average is the same in both records, so it cancels in equation 4 and is absorbed by the stimulus model of the L2 solution.

Equation 4
~~~~~~~~~~

Subtracting equation 3 at i-1 from equation 2 at i (the paper's equation 4) gives::

    f(S'(i)) - f(S''(i-1)) = T(i) - T(i-1) - alpha = W(i-1) - alpha        i = 2 ... M-1

The left side is the rise of f between two sample indices that are both known from the histograms. The right side holds one width and alpha.

The per-code form
~~~~~~~~~~~~~~~~~

The stimulus slope near code i-1 can be read from either record. The first stimulus rises from T(i-1) to T(i) in C'(i-1) samples, so its slope there is W(i-1) / C'(i-1). The second stimulus rises through the same code, which is the stretch of f from T(i-1) + alpha to T(i) + alpha, in C''(i-1) samples, so the slope there is W(i-1) / C''(i-1). For alpha larger than the code, the interval from S'(i) to S''(i-1) lies between these two stretches: it starts where the first record leaves code i-1 and ends where the second one enters it. We take its mean slope as the mean of the two::

    f(S'(i)) - f(S''(i-1)) = W(i-1) gamma(i)

    gamma(i) = 1/2 (1/C'(i-1) + 1/C''(i-1)) (S'(i) - S''(i-1))

Both counts of gamma(i) come from code i-1, and the running sums are the first record's exit from that code and the second record's entry into it. Setting this equal to equation 4 gives, for every code,

::

    W(i-1) (1 - gamma(i)) = alpha                                        i = 2 ... M-1

which is the paper's equation 5, 1 = alpha / (1 - gamma(i)) + Psi(i-1) - Psi(i), rearranged. The width is a factor on both sides. If it is dropped from the slope (slope 1/C instead of W/C), the equation becomes W(i-1) - alpha = gamma(i), which reads a code of width 1.2 LSB as 1.67 LSB of DNL at a 10 LSB shift (design review finding R5).

For a shift larger than the code, gamma(i) is negative and 1 - gamma(i) is about alpha / W(i-1). For example, in the 3-bit case of ``tests/test_estimator.py`` (f(t) = t/4 LSB, alpha = 2 LSB), code 1 holds 5 samples in each record, the first record leaves it at sample 9 and the second enters it at sample 12. Then gamma(2) = 1/2 (1/5 + 1/5) (9 - 12) = -0.6, and W(1) = 2 / 1.6 = 1.25 LSB, which is the width the case was built with.

The linearization is exact for a straight stimulus. For a parabola it is exact when the two counts are equal, because the mean of the slopes at the middles of the two stretches is then the slope at the middle of the gap. Its main error is therefore the counts themselves, each known to within one sample, which at 32 samples a code puts about 1/32 of error on the slope.

The gauge
~~~~~~~~~

Only differences of transitions enter, and scaling the transitions, f and alpha together leaves every equation as it is, so offset and gain are free. We fix them with the endpoint line, Psi(1) = Psi(M-1) = 0. The widths of codes 1 to M-2 then add up to M-2, and every result is in endpoint LSB.

Alpha-first solution
~~~~~~~~~~~~~~~~~~~~

Each width is alpha / (1 - gamma(i)). Summing over the M-2 codes gives M-2 on the left, so

::

    alpha = (M - 2) / sum over i = 2 ... M-1 of 1 / (1 - gamma(i))

    Psi(1) = 0,   Psi(i) = Psi(i-1) + alpha / (1 - gamma(i)) - 1

The recursion returns to Psi(M-1) = 0 by construction. It takes one pass over the codes, so its time is proportional to the number of codes. All 1 - gamma(i) must share one sign, because every width is positive. ``alpha_first`` fails with the code where the sign changes, since such records are not of one stimulus and a shifted copy.

Counted as a linear system in the unknowns Psi(2) to Psi(M-2) and alpha, the per-code equations are M-2 equations in M-2 unknowns with rank M-2 (``alpha_first_system``, and its test solves the 3-bit case with it). The system is square, so a least-squares solve of these equations alone would return exactly the recursion's answer and average nothing (design review finding R6).

L2 solution
~~~~~~~~~~~

The L2 solution goes back to equations 2 and 3, which hold at every transition for both records, and writes the stimulus as a Chebyshev series of order K in the sample index, f(t) = a(0) + a(1) T1(x) + ... + a(K) TK(x), with x running from -1 to 1 over the span of the running sums. Both equations are then linear in the unknowns::

    a(0) T0(x'(i)) + ... + a(K) TK(x'(i)) - Psi(i)          = i
    a(0) T0(x''(i)) + ... + a(K) TK(x''(i)) - Psi(i) - alpha = i         i = 1 ... M-1

with Psi(1) = Psi(M-1) = 0 as the gauge. ``l2`` solves the system by least squares (``numpy.linalg.lstsq``) and fails if its rank falls short of the unknown count. K is 8, capped at (M-1)/2 so that a small converter keeps more equations than unknowns.

Each Psi(i) appears in two equations only, so each transition is found from its own two crossings and its error does not build up from code to code as it does in the recursion. The series is fixed by all 2(M-1) crossings together and carries the shift. An 8th-order series fits the RC curve of 2-bit linearity to 6e-11 of its span, and that of 5-bit linearity to 1e-15, so the model adds nothing measurable. A stimulus with a sharper bend would need a higher order.

.. list-table:: Equation count, unknowns and rank
   :header-rows: 1

   * - Solution
     - Equations
     - Unknowns
     - Rank
     - 3 bits
     - 5 bits
     - 10 bits
   * - alpha-first
     - M-2
     - M-2 (Psi(2) to Psi(M-2), alpha)
     - M-2
     - 6, 6, 6
     - 30, 30, 30
     - 1022, 1022, 1022
   * - L2
     - 2(M-1)
     - M-1+K (Psi(2) to Psi(M-2), alpha, a(0) to a(K))
     - M-1+K
     - 14, 10, 10 (K = 3)
     - 62, 39, 39 (K = 8)
     - 2046, 1031, 1031 (K = 8)

The 3-bit and 5-bit ranks are checked in ``tests/test_estimator.py``. The 10-bit rank is the one that ``lstsq`` reported in the timing run below.

The paper's equations 6 to 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equations 6 to 8 are garbled in our copy of the paper, so the estimator is built from equations 2 to 4 as above. The differences are these:

* Equation 6 prints both counts of gamma as C(i) without primes, so it reads as one count taken twice. In the paper's bin numbering its bin i is our code i-1, and we take one count from each record, both from that code. Its running sums agree with ours.
* Equation 7 prints Psi(i) = N - i - sum over j = i ... N-1 of alpha / (1 - gamma(j+1)). With N read as the index of the top transition, M-1, this is our recursion run downwards from Psi(M-1) = 0, and it gives the same values when alpha comes from the full sum. The paper writes N both for the resolution and for this index.
* Equation 8 prints alpha = (sum of C'(i+1) over i = 1 ... N-1) / (sum of 1/(1 - gamma(i)) over i = 1 ... N-1) times N / (sum of C'(i) over i = 1 ... N). The two count sums are nearly equal and nearly cancel, which leaves about N over the sum, but the index ranges do not match the codes for which gamma is defined. We use the exact telescoped sum, M-2 over the sum of 1/(1 - gamma(i)) for i = 2 ... M-1.
* The paper's matrix solution is described in the work it cites for it, "A Histogram Based AM-BIST Algorithm for ADC Characterization using Imprecise Stimulus", which we have not read. Ours is the overdetermined system above, not a reconstruction of it.

Behavioural loop
----------------

Stimuli
~~~~~~~

The first stimulus runs from T(1) less a margin to T(M-1) plus alpha plus the margin, so the shifted copy still covers every transition. For a negative alpha the start moves down instead. The sample count gives 32 samples an LSB over that span on average, so the interior codes get 32 samples each from a ramp and 20 to 55 from a 2-bit RC curve.

We measure linearity against the endpoint line of the record: a record has N bits of linearity when no sample lies more than 1/2^(N+1) of its span off that line. An RC curve reaches 2 bits over 1.014 time constants and 5 bits over 0.125. ``loop.measure`` returns the measured figure, and the benches print it as ``stimulus_bits`` (2.000 in ``make check-estimator``, 5.000 in the paper study).

Converter and bubble correction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Comparator k of the behavioural flash sets its thermometer bit when its input is above transition k. With noise, each comparator adds its own Gaussian input-referred noise of the given rms, drawn for every comparator and sample from a seeded ``numpy.random.Generator``. The flash refuses noise without a generator. Comparators more than 7 sigma from the input are decided without noise, which keeps a 10-bit record fast.

The bubble correction is shared with the Verilog model and is written as data in ``converter.BUBBLE``. Each thermometer bit is replaced by the majority of itself and its two neighbours, reading a 1 below comparator 1 and a 0 above the last comparator, and the output code is the number of ones that remain. In Verilog, bit k is ``(d[k-1] & d[k]) | (d[k] & d[k+1]) | (d[k-1] & d[k+1])`` with ``d[0] = 1`` and ``d[M] = 0``.

.. list-table:: Examples of the bubble correction (5 comparators)
   :header-rows: 1

   * - Thermometer, comparator 1 first
     - Code
   * - 1 0 1 0 0
     - 2
   * - 1 1 0 1 0
     - 3
   * - 0 1 0 0 0
     - 1
   * - 0 0 1 0 0
     - 0
   * - 0 1 1 1 1
     - 5

Ramp reference
~~~~~~~~~~~~~~

A linear ramp over the same span, with the same sample count and noise, gives the reference INL. Its transitions are the running sums less half a sample, and their endpoint INL is the reference. A noise-free ramp whose transitions lie halfway between samples returns them exactly (``tests/test_bist.py``). With 32 samples a code each transition is still only known to about 1/64 LSB, so the ramp INL of the paper study is 0.030 LSB off the true INL.

The paper study
---------------

The bench ``paper`` reproduces the simulation that the paper quotes from "A Histogram Based AM-BIST Algorithm for ADC Characterization using Imprecise Stimulus". The converter is a 10-bit flash of about 6-bit accuracy: a bow made of the first three half-sines along the ladder with random weights, scaled to a peak of 8 LSB (1/2 LSB at 6 bits), plus a comparator offset of 0.15 LSB rms. The stimulus is an RC curve of 5-bit linearity, the shift is 10 LSB, the margin 4 LSB and there are 32 samples a code. There is no noise, as in the paper's simulations. The seed (52417) was fixed in the commit that added the study, before its first run, and has not been changed.

``l2_error_lsb`` and ``alpha_error_lsb`` are the largest difference between each solution's INL and the INL of the true transitions, over all 1023 transitions. We compare with the true transitions rather than the ramp here because the paper's simulated figures are of that kind, and because the ramp's own error at 32 samples a code (0.030 LSB) is most of the 0.05 LSB row. The bench prints the errors against the ramp as well.

.. list-table:: Paper study, ``python3 -m eucrest.bist.paper`` at commit 0beb218
   :header-rows: 1

   * - Figure
     - Paper (simulation, as quoted in its section 3.2)
     - Ours
     - Row
   * - L2 INL error against the true transitions
     - 0.02 to 0.05 LSB
     - 0.0387 LSB
     - ``paper_l2``, max 0.05, met
   * - alpha-first INL error against the true transitions
     - 0.2 to 0.3 LSB
     - 0.0463 LSB
     - ``paper_alpha``, max 0.3, met
   * - L2 and alpha-first INL error against the ramp
     -
     - 0.0394 and 0.0504 LSB
     -
   * - shift found by L2 and by alpha-first
     -
     - 10.0023 and 10.0031 LSB (generator 10.0015 endpoint LSB)
     -
   * - largest INL of the converter
     - 6-bit accuracy
     - 8.48 LSB
     -

The seed's case is a typical one, not a sure one. The same study draws 20 more converters in the same way, and with the same 5-bit stimulus and no noise the L2 error has a median of 0.037 LSB and exceeds 0.05 LSB in 2 of the 20 (largest 0.072 LSB). The alpha-first error has a median of 0.041 LSB and a largest of 0.079 LSB. At 32 samples a code each transition is known to about 1/64 LSB from each record, and the largest of 1023 such errors comes close to the row's limit. A second draw of ten converters from seed 20261223 (``python3 -m eucrest.bist.paper --draw 20261223``, converter k from seed [20261223, k] and its stimulus noise from [20261223, k, 1], on the estimator of commit 8be6c0c) has the L2 error above 0.05 LSB in 5 of the 10, largest 0.0613 LSB, and the alpha-first error at most 0.0647 LSB. A third draw from seed 20261224 (``python3 -m eucrest.bist.paper --draw 20261224`` on the estimator of commit 00a4417) has the L2 error above 0.05 LSB in 1 of the 10, largest 0.0551 LSB, and the alpha-first error at most 0.0662 LSB. The row holds on the fixed seed only, and the miss ``paper_l2_score`` in ``signoff/pending`` carries every draw.

Our alpha-first solution is almost as good as the L2 solution without noise, not ten times worse as in the paper. With 32 samples a code both are limited by the counts, each known to within one sample, and the exact per-code form leaves no other error of that size. We cannot tell from the paper which form its alpha-first figures came from.

signoff does not judge the two rows. It takes a command bench only with a cell, and fails the figures of a command that never reads ``$SIGNOFF_NETLIST``, while this study simulates no netlist. Both rows therefore stay in ``signoff/pending`` with a reason starting ``tool:``, and ``make check-paper`` runs the same bench and judges its two figures against the rows of ``signoff/flash5_sky130.limits.toml``.

20 converters and averaging
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper's experiment measured 20 commercial 10-bit converters with a stimulus of about 2-bit linearity and a shift of about 10 LSB, and found errors around 0.6 LSB for most parts, which it put down to noise. ``python3 -m eucrest.bist.paper --study`` repeats that on 20 behavioural converters drawn like the one above, with a 2-bit RC stimulus, a 10 LSB shift and one record, once without noise and once with 0.5 LSB rms of noise on each comparator. The noise level is ours, because the paper does not give one.

.. list-table:: 20 converters, largest INL error, median and largest of the 20 (``--study`` at commit 0beb218)
   :header-rows: 1

   * - Noise
     - L2 against true
     - alpha-first against true
     - L2 against ramp
     - alpha-first against ramp
   * - none
     - 0.044, 0.061
     - 0.063, 0.087
     - 0.059, 0.081
     - 0.077, 0.097
   * - 0.5 LSB
     - 0.45, 0.70
     - 1.25, 1.72
     - 0.58, 0.82
     - 1.30, 1.98

Without noise, the 2-bit stimulus costs a little against the 5-bit one, and 6 of the 20 converters have an L2 error above 0.05 LSB. With noise the alpha-first error is about three times the L2 error, because the recursion adds each code's noise to every transition above it, while the L2 solution takes each transition from its own two crossings. This is the gap between the two solutions that the paper reports, and here it comes from noise.

The paper also tested one part with 1, 10 and 50 records averaged. We did the same with converter 1 of the 20 and 0.5 LSB of comparator noise, summing the histograms of the records.

.. list-table:: Averaging, converter 1, 2-bit stimulus, 0.5 LSB noise, largest INL error (``--study`` at commit 0beb218)
   :header-rows: 1

   * - Records
     - Paper (experiment, against its ramp)
     - L2 against ramp
     - alpha-first against ramp
     - L2 against true
     - alpha-first against true
     - ramp against true
   * - 1
     - a couple of LSB
     - 0.54
     - 0.97
     - 0.49
     - 0.88
     - 0.38
   * - 10
     - within 1 LSB
     - 0.14
     - 0.21
     - 0.17
     - 0.21
     - 0.16
   * - 50
     - about 0.6 LSB
     - 0.09
     - 0.11
     - 0.15
     - 0.16
     - 0.16

Against the ramp, both errors fall with averaging, as in the paper. Against the true transitions they stop at about 0.15 LSB, and so does the ramp. Comparator noise of half an LSB moves the code edges themselves, since neighbouring comparators then decide together through the bubble correction, and every histogram test measures the noisy edges.

Timing
~~~~~~

Both solutions were timed on the paper study's histograms in one run of ``python3 -m eucrest.bist.paper --study`` at commit 0beb218, on the 8-core AMD EPYC machine of this project, shared with other jobs, with numpy 2.4.6 and one BLAS thread.

.. list-table:: Solve time, 10 bits
   :header-rows: 1

   * - Solution
     - System
     - Time
   * - L2
     - 2046 by 1031, rank 1031
     - 471 ms
   * - alpha-first
     - 1022 codes
     - 0.10 ms

Two earlier runs of the same estimator code on this machine, the second at commit 4f01496, took 360 and 514 ms for the L2 solve and 0.13 and 0.19 ms for the recursion, so the figures move with the load. The dense least-squares solve grows as the cube of the code count, and the recursion linearly.

The 5-bit converter
-------------------

Shift sweep
~~~~~~~~~~~

``python3 -m eucrest.bist.sweep`` runs both solutions on 20 behavioural 5-bit transition sets, each with a comparator offset of 0.12 LSB rms (the offset budget), for shifts from 0.5 to 10 LSB. The stimulus is a 2-bit RC curve with a margin of 2 LSB and 32 samples a code, one record. The comparator noise is that of the sky130A comparator, 186.3 uV at the sign-off run of commit 481bd9a (0.0124 LSB of 15 mV), and the 0.05 LSB that the ``noise_input`` row allows.

.. list-table:: Largest INL error against the ramp over 20 sets, L2 and alpha-first (``python3 -m eucrest.bist.sweep`` at commit 4f01496)
   :header-rows: 1

   * - Shift (LSB)
     - 0.0124 LSB noise
     - 0.05 LSB noise
   * - 0.5
     - 0.285, 0.291
     - 0.464, 0.480
   * - 1
     - 0.167, 0.161
     - 0.320, 0.344
   * - 1.5
     - 0.132, 0.124
     - 0.275, 0.275
   * - 2
     - 0.086, 0.088
     - 0.203, 0.225
   * - 3
     - 0.087, 0.089
     - 0.210, 0.217
   * - 4
     - 0.101, 0.099
     - 0.158, 0.182
   * - 5
     - 0.082, 0.079
     - 0.164, 0.169
   * - 6
     - 0.085, 0.087
     - 0.143, 0.148
   * - 8
     - 0.076, 0.081
     - 0.169, 0.153
   * - 10
     - 0.072, 0.075
     - 0.144, 0.153

A small shift moves the two records' crossings by only a few samples, so the one-sample uncertainty of each count weighs heavily. From about 4 LSB the errors no longer fall. The ramp itself is up to 0.07 LSB (0.0124 LSB noise) and 0.15 LSB (0.05 LSB noise) off the true INL in these runs, which is a large part of what is left.

The chosen shift
~~~~~~~~~~~~~~~~

We fix the 5-bit shift at **6 LSB** (``bist.shift_lsb`` in ``specs/flash5.yaml``, with a margin of 2 LSB and a 2-bit stimulus at 32 samples a code). At 6 LSB both solutions have their smallest largest error at the 0.05 LSB noise level, 0.143 and 0.148 LSB, which leaves about 0.1 LSB to the 0.25 LSB of the ``bist`` rows. A larger shift gains nothing measurable, but it lengthens the record and raises the top of the first stimulus. At 6 LSB the first stimulus runs from 1 LSB below ``refn`` to 7 LSB above ``refp``, that is 0.785 to 1.385 V on sky130A and 0.5375 to 1.0375 V on ihp-sg13g2, where the supply is 1.2 V. Each record is 40 LSB long, about 1280 samples.

Estimator check
---------------

``make check-estimator`` runs both solutions on a fixed 5-bit case and fails with a message when either is off. The case, ``tests/cases/flash5_transitions.txt``, holds 31 sky130A transitions in volts with a largest endpoint INL of 0.40 LSB, and is written by ``tests/cases/make_flash5_transitions.py``. A straight-line estimate misses it by 0.40 LSB, so it fails the check, which also fails if the ramp shows the case's INL at 0.25 LSB or less (design review finding R15). The check uses the settings of ``specs/flash5.yaml``, a comparator noise of 0.05 LSB and a fixed seed.

.. list-table:: Limits of ``make check-estimator``
   :header-rows: 1

   * - Figure
     - Limit
   * - signed alpha of each solution against the generator's shift
     - within 0.25 LSB
   * - INL of each solution against the ramp INL
     - within 0.25 LSB
   * - largest INL of the case, from the ramp
     - above 0.25 LSB

At commit 4f01496 the case gives alpha = 5.998 (L2) and 6.010 (alpha-first) against a shift of 6.000 LSB, and INL errors of 0.145 and 0.144 LSB against the ramp.

Swapping the counts of the two records is the same problem with alpha of the other sign, so the INL hardly moves (design review finding R10). The check therefore compares the signed alpha with the generator's shift. The fault ``gamma_counts_swapped``, in both configurations, applies ``tests/faults/gamma_counts_swapped.patch``, which exchanges the running sums of C' and C'' in the gamma term. The alpha-first solution then returns -6.025 LSB with an INL error of 0.138 LSB, and the check fails on the shift.
