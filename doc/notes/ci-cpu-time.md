# CPU time of the whole signoff run

CI should finish `signoff run` on every configuration within 200 CPU minutes, so that a 2-core
machine stays inside its 120 minutes. We measure the user time of `.ci/run` on a clean clone, 8
runs at once on 8 cores. The CI run of commit 9f1e17f took 197.3 CPU minutes (199.5 with system
time), and the CI run of commit 9195d53, the same design with 7% fewer qcrit transients, took
207.9 (210.1), and the CI run of commit 4939a4b, the same again, took 186.4 (188.5). Every bench
ran about 5% slower in the second run than in the first, so the figure varied by more than its
margin, and the aim was kept open in signoff/pending with these figures until the runs of 85fdb83
below.

## Where the time goes

The function bench is the bound. Each of its 5 runs simulates 1,542 ns of the macro with the
extracted array, about 7,500 time points with about 5 Newton iterations each. A 300 ns copy at tt
with the simulator's accounting spent 158.6 of 176.1 seconds loading the device models, 21 ms an
iteration for about 3,600 PSP devices (before the latch change below), against 9.8 s factoring the matrix (12,789 equations,
KLU). The time is set by the number of devices and of iterations, not by the solver.

The sampled rows come next: column_read (150 runs), weak_write (500), qcrit (500) and snm (2,000)
take about 80 CPU minutes together. Each run starts ngspice and reads the kit's model libraries
with mismatch, about 0.25 s for snm and 1.1 s for weak_write before the first time point.

## Attempt 1

Trapezoidal integration with KLU in the macro decks, a 2 ns max step in the function deck, lumped
unselected cells in weak_write and a shorter column_read (doc/notes/convergence.md). The whole
run went from about 390 to 233.7 CPU minutes (CI run of commit 6306ebf).

## Attempt 2

Fewer devices where the design gains as well, and a looser tolerance where the figures stay.

- The 22 kit latches of ctrl, 18 devices each with their own gate buffers, became latches of 10
  devices on one shared gate pair. That is 174 devices fewer in every macro run and 0.41 pJ less
  energy an access (doc/notes/energy-per-access.md).
- The leakage and leakage_high decks moved from reltol 1e-4 to 5e-4 with a 10 uV voltage
  tolerance, 2,432 time points instead of 3,957 with the same standby current to six digits.

The CI run of commit 9f1e17f then took 197.3 CPU minutes, the function bench 77.1 minutes instead
of 92.9 and the two leakage decks 8.4 instead of 16.3.

## Attempt 3

Looser tolerances in the other decks (doc/notes/convergence.md). None could be kept:

- function at reltol 1e-3 ran 19% fewer time points at tt but stopped in the first wake at
  ss_cold and sf_cold, and so did 7e-4, trtol 14, damped trapezoidal integration (xmu 0.49 and
  0.45), wire loads on the input pins, a header gate driven up to three times more slowly, and
  input latches held open through the wake. Each stop came with VDDP near 0.5 V, where the logic
  on VDDP starts to switch. setup and hold at 1e-3 stopped in their first wake once the header was 80 um.
- column_read, weak_write and qcrit at 5e-4 moved their printed figures (split by up to 15 mV,
  the healthy node by up to 4 mV, qcrit by 0.1 fC).
- A 20 ps max step in qcrit and a higher iteration limit in function changed nothing.
- wake at 5e-4 with a 10 uV tolerance took 37% fewer time points, but its wake time and glitch
  figures moved (2.28 to 2.29 ns, and the wordline glitch from 15.4 to 10.5 mV).

## After the CI run of 9f1e17f

qcrit's second bisection of each strike kind now starts 2 fC either side of the first stored
value's result and tries both ends first, instead of bracketing from 0 again. Rerun on 25 seeds at
each of the five corners, it gave every figure as before with 7% fewer transients (4,080 against
4,388), about 1.4 CPU minutes of the whole run.

## Attempt 4

The model bench's transistor run stopped in its first wake at sf_cold at reltol 5e-4 when the macro
woke with CLK running, and ran through once it woke with CLK stopped low (doc/notes/model-access.md).
We tried the same in the function deck at reltol 1e-3: the first cycle held CLK low while CE rose.
It stopped again in the wake at ss_cold and at sf_cold, at 42.8 and 42.6 ns, with the same node
named (the harness's CLK buffer), so the CLK edge is not the cause. Short runs of the first 80 ns
at ss_cold with reltol 1e-3 and each of rshunt 1e12, gmin 1e-10, abstol 1e-13, vntol 1e-7 and xmu
0.5 stopped there as well. chgtol 1e-16 and trtol 3 ran through, but trtol 3 took 1,463 time
points to 300 ns against 1,413 at reltol 5e-4, and trtol 4, 5 and 6 stopped in the wake, so
nothing was gained. The function deck stays at reltol 5e-4 with its idle first cycle.

The model bench (about 8.3 CPU minutes over five corners), the flow (about 1.4) and the planted
header fault, which reruns the two access runs of vddp_droop (about 3.2), add about 13 CPU
minutes to the whole run.

## With the model, sequencer and flow benches

The CI run of commit 85fdb83, with the model bench, the flow, the sequencer and the two new faults,
took 175.2 CPU minutes (177.2 with system time) and 27.0 minutes, and the release run of kunqcell
alone on the same commit 174.6 CPU minutes. Every bench that the earlier runs also had ran 15 to
20% faster than in the run of 9f1e17f (function 63.9 minutes against 77.1, column_read 21.7
against 25.6), with the same decks and the same time points. We did not find the cause, so the
CPU time of the same run moves by about as much as its margin from one machine state to another. The CI run of commit 9414bea, with the same circuits and benches, took 185.0 CPU minutes
(187.1 with system time), the function bench 68.0 minutes, and gave every figure again.

## What is left

The margin to 200 CPU minutes was 7.5 to 12% in the runs of 85fdb83 and 9414bea. The larger cuts still open are the
function, setup and hold decks at reltol 1e-3 (about 14 CPU minutes, once the stop near VDDP of
0.5 V in the first wake is understood) and fewer devices in the write driver's precharge gates
(about 130 devices, 4% of every macro run).

## The drawn periphery

The CI run of commit 06f677d, the first on the drawn column slice, row decoder and timer, took
520.6 CPU minutes. Each function run took 47.5 minutes (14,269 time points at fs_hot) against
about 13 before, for two reasons: the macro decks had gone from reltol 5e-4 to 1e-4 to get through
their first wake (doc/notes/convergence.md), and each time point costs about twice as much with
the extracted blocks' wire capacitance. column_read took 26 s a seed against about 9 before.

### Attempt 1: the first wake at reltol 5e-4

The first wake stopped because ISO was released over 2.5 ns, and then because ngspice took steps of
0.2 to 0.3 ns while the whole VDDP domain switched. The VDDP-ready detector now drives ISO through
two inverters, and the stimulus places a time point every 50 ps through the first wake
(doc/notes/convergence.md). The macro decks run at reltol 5e-4 again. In a `signoff sim` of the
macro benches with 4 runs at once, each function run took 26 to 27 minutes and 7,900 to 8,550
time points, access and energy about 3 minutes each against 5.8 and 4.3. The access deck and the
model bench's macro run then went back to 1e-4, since their access time read 2.2% slower at 5e-4
(doc/notes/convergence.md).

### Attempt 2: looser tolerances

With the new ISO edge, trtol 14 stopped function at ss_cold and sf_cold in the first wake, and
reltol 1e-3 stopped it at sf_cold. Neither could be kept.

### Attempt 3: column_read at reltol 5e-4

column_read stayed at 1e-4 because at 5e-4 the split at SAE moved by up to 15 mV on splits of
about 200 mV. Since the timer was made to track the drawn decoder the splits are 485 to 690 mV.
On 6 seeds each at ss_cold and ff_hot, 5e-4 took 725 to 765 time points against 1,261 to 1,408,
about 13.5 s a seed against 26, and read every split 4 to 16 mV higher (at most 2.7%) with all
bits correct. A whole `signoff sim` of the bench at 5e-4 was then stopped after 75 of its 150
seeds: seed 19 at tt had stopped with a time step too small at 65 ns, on the rising clock edge of
the first read after the write, at the clock buffer's inner node, as seeds of this bench did at
1e-4 before its clock driver became a buf_8 with 50 fF (doc/notes/convergence.md). The bench stays
at 1e-4.

### What is left

The CI run of commit 48dc2a6, with attempt 1 and the access deck back at 1e-4, took 370.3 CPU
minutes (372.7 with system time) and 56.9 minutes of wall time on 8 cores. The function bench took
128.7 minutes of it (8,155 time points at fs_hot), and the sampled benches column_read,
weak_write, qcrit and snm 123.8. Those two groups are over 200 before any other bench runs, and
neither can lose rows, corners, seeds or cycles. The time of a function run is set by its time
points and by about 3,500 PSP devices, each evaluated at every iteration. The budget stays open in
signoff/pending.

The CI run of commit 9eb4a7f, which changed only documents and the way the stimulus script writes
its sources (the stimulus files came out the same), gave every figure of 48dc2a6 again and took
406.6 CPU minutes (409.4 with system time) and 62.7 minutes of wall time, 10% more than the run of
48dc2a6 for the same time points.

The CI run of commit 557fd8c, whose decks are those of 48dc2a6 but for the model bench's second
compile of the model (about a second a corner), took 208.0 CPU minutes (210.3 with system time)
and 33.2 minutes of wall time on the 8 cores of another machine. The function bench took 79.8
minutes and the sampled benches 58.6, both about 0.6 of their time in the run of 48dc2a6, so the
machine sets most of the spread between runs. It is still over 200, and the pending row stays.
