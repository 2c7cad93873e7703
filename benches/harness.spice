* SUPPLIES
* Both ramp from 0 V over 20 ns, before the first cycle at 40 ns, so the operating point is
* the trivial one at 0 V. At full supply it failed at ss_cold (doc/notes/convergence.md).
* The macro has its own source, so the pin drivers and loads are not counted in its current.
* A vertex every nanosecond holds the step inside the ramp to 1 ns, since the long standby decks
* run with a max step of 20 to 50 ns and stopped with a time step too small in the ramp at ss_cold.
vdd vdd 0 pwl(0 0 1n {vdd*0.05} 2n {vdd*0.10} 3n {vdd*0.15} 4n {vdd*0.20} 5n {vdd*0.25} 6n {vdd*0.30} 7n {vdd*0.35} 8n {vdd*0.40} 9n {vdd*0.45} 10n {vdd*0.50}
+ 11n {vdd*0.55} 12n {vdd*0.60} 13n {vdd*0.65} 14n {vdd*0.70} 15n {vdd*0.75} 16n {vdd*0.80} 17n {vdd*0.85} 18n {vdd*0.90} 19n {vdd*0.95} 20n {vdd*1.00})
vmacro vddm 0 pwl(0 0 1n {vdd*0.05} 2n {vdd*0.10} 3n {vdd*0.15} 4n {vdd*0.20} 5n {vdd*0.25} 6n {vdd*0.30} 7n {vdd*0.35} 8n {vdd*0.40} 9n {vdd*0.45} 10n {vdd*0.50}
+ 11n {vdd*0.55} 12n {vdd*0.60} 13n {vdd*0.65} 14n {vdd*0.70} 15n {vdd*0.75} 16n {vdd*0.80} 17n {vdd*0.85} 18n {vdd*0.90} 19n {vdd*0.95} 20n {vdd*1.00})

* Trapezoidal integration with KLU: gear at reltol 5e-4 stopped with a time step too small in the
* supply ramp at sf_cold once the array was extracted, and trap ran through at every corner. Trap
* took 39% fewer CPU seconds than gear on the energy deck and KLU a further 23%, and neither moved
* a printed bit; the energy figure moved by 0.6% (doc/notes/convergence.md). The stimulus puts a time
* point every 50 ps through the first wake, where the whole VDDP domain switches at once.
.options method=trap reltol=5e-4 klu

* MACRO
xdut CLK CE WE TM_WW A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vddm 0 kunqcell

* CLOCK PIN LOAD
* 50 fF stands for the clock's route from the pin to ctrl and sleep, which are not drawn yet.
* With only their gates on CLK, the macro decks stopped with a time step too small at the clock
* driver whenever the VDDP logic turned on (doc/notes/convergence.md).
xcclk CLK 0 cparasitic c=50f

* OUTPUT LOADS
xl0 l0 Q0 vdd 0 sg13g2_inv_1
xl1 l1 Q1 vdd 0 sg13g2_inv_1
xl2 l2 Q2 vdd 0 sg13g2_inv_1
xl3 l3 Q3 vdd 0 sg13g2_inv_1
xl4 l4 Q4 vdd 0 sg13g2_inv_1
xl5 l5 Q5 vdd 0 sg13g2_inv_1
xl6 l6 Q6 vdd 0 sg13g2_inv_1
xl7 l7 Q7 vdd 0 sg13g2_inv_1
xl8 l8 Q8 vdd 0 sg13g2_inv_1
xl9 l9 Q9 vdd 0 sg13g2_inv_1
xl10 l10 Q10 vdd 0 sg13g2_inv_1
xl11 l11 Q11 vdd 0 sg13g2_inv_1
xl12 l12 Q12 vdd 0 sg13g2_inv_1
xl13 l13 Q13 vdd 0 sg13g2_inv_1
xl14 l14 Q14 vdd 0 sg13g2_inv_1
xl15 l15 Q15 vdd 0 sg13g2_inv_1
xc0 Q0 0 cparasitic c=10f
xc1 Q1 0 cparasitic c=10f
xc2 Q2 0 cparasitic c=10f
xc3 Q3 0 cparasitic c=10f
xc4 Q4 0 cparasitic c=10f
xc5 Q5 0 cparasitic c=10f
xc6 Q6 0 cparasitic c=10f
xc7 Q7 0 cparasitic c=10f
xc8 Q8 0 cparasitic c=10f
xc9 Q9 0 cparasitic c=10f
xc10 Q10 0 cparasitic c=10f
xc11 Q11 0 cparasitic c=10f
xc12 Q12 0 cparasitic c=10f
xc13 Q13 0 cparasitic c=10f
xc14 Q14 0 cparasitic c=10f
xc15 Q15 0 cparasitic c=10f
