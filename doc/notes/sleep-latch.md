# Sleep latch oscillation

The first sleep block drove the header's seven 10 um gates straight from the set-reset latch
node slp, and raised ISO from slp_n. In every macro run that entered standby, ISO swung rail to rail
about every 3 ns from the moment CE fell, slp never rose above about 0.17 V, the bitlines dipped
by 100 mV with each swing, and the runs either crawled (the function bench at tt and sf_cold had
not finished after 40 minutes) or stopped with a time step too small (fs_hot at 1.17 us, wake at
ss_cold).

## Cause

The set gate takes ISO_N, so that a floating PATH_OFF cannot reach the latch while asleep. That
makes the set pulse end itself: set falls slp_n, slp_n raises ISO, ISO_N falls and ends set, all
within three gate delays. slp, a NOR2_1 output loaded by 70 um of header gate, was still near
ground when set ended, so slp_n came back up, ISO fell, set fired again, and the loop repeated.

## Fix

A buf_4 (hdr) drives the header from slp, and ISO is raised from the buffered gate (hdr_n) instead
of slp_n. The set pulse now lasts until the latch has switched and the buffer after it, so slp is
high and held before set can end. A copy of the sleep block with ctrl, entering sleep at
ss_cold, tt and ff_hot, held slp and ISO at the rail from CE low on (ISO never below 1.0799 V at
ss_cold).

## Power-up

Both inputs of the latch are low through the supply ramp (CE low, and set held off by ISO_N), so
the two NOR gates are a balanced bistable. In the function bench at ss_cold slp sat at half the
supply until 17 ns into the 20 ns ramp, then switched, and the buffered header gate with it, and
the run stopped with a time step too small. A 2/2 um NMOS gate on slp_n to VSS and a 2/2 um PMOS
gate on slp to VDD now tip it, so the macro powers up asleep and wakes at the first CE rise. The
gates add about 35 fF to each node, a few tens of picoseconds to the wake.

## Inrush at wake

With a buf_4 on the header gate, the 70 um header opened in about 0.1 ns and charged VDDP, its
4 pF of decoupling and the periphery's nodes at once. In the setup bench at ss_cold, whose first
cycle wakes the macro, the run stopped with a time step too small 1.8 ns after CE rose, once with
CE rising 0.5 ns and once 9 ns before the edge. A buf_1 drives the gate now, so the header opens
over about a nanosecond; the same run then ran through with 64 of 64 bits at ss_cold.

The whole CI run of that commit (6306ebf) then stopped the access deck at ss_cold, -40 C, 2.5 ns
after its first wake, the same way, while the function, setup, hold and wake decks ran through
at every corner they run. The function deck already used a 2 ns max step; the access deck used
0.5 ns. With 2 ns the same access run went through (`signoff sim` of the next commit: 1.586 ns at
-40 C and 1.603 ns at 85 C, 64 of 64 bits at both, the same access times as before to 0.5 ps), so
the access deck now takes 2 ns too. The wake at ss_cold stays sensitive to the solver's step
sequence; a deck that stops in it is void, never a figure.
