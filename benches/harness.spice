* SUPPLIES
* Both ramp from 0 V over 20 ns, before the first cycle at 40 ns, so the operating point is
* the trivial one at 0 V. At full supply it failed at ss_cold (doc/notes/convergence.md).
* The macro has its own source, so the pin drivers and loads are not counted in its current.
vdd vdd 0 pwl(0 0 20n {vdd})
vmacro vddm 0 pwl(0 0 20n {vdd})

* At the default reltol the kit's models stop with a time step too small on the input edges of
* the first write; 5e-4 runs through.
.options method=gear reltol=5e-4

* MACRO
xdut CLK CE WE TM_WW A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vddm 0 kunqcell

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
