# Critical charge in both stored states

The qcrit bench bisects each strike type twice, once with the cell holding 0 and once holding 1, because the struck node and the devices that restore it change with the stored value. With no mismatch the cell is symmetric and both states give the same figure at every corner. With mismatch they part. In five seeds at fs_hot and 1.08 V the off-NMOS figures of one seed differ by up to 0.8 fC between the two states, and the off-PMOS figures by up to 1.8 fC, and the lower state is not always the same one. A bench that struck one node only would have reported the better state for about half of the seeds, so qcrit_n_fc and qcrit_p_fc are the lower of the two.

| Strike | State | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| off NMOS | q = 0 and q = 1 | 12.0 fC | 12.4 fC | 12.6 fC | 13.5 fC | 11.1 fC |
| off PMOS | q = 0 and q = 1 | 30.7 fC | 30.4 fC | 29.5 fC | 31.2 fC | 29.3 fC |

These are schematic figures at 1.08 V with no mismatch, from `signoff sim signoff/kunqcell.toml qcrit --corner CORNER --at vdd=1.08 --samples 0`.

## Strike polarity

Our first strike sources had the two exponential steps the wrong way round. The pair pushed charge into the node that held 1, the node rose to about 2 V and recovered, and the bisection found no upset up to 80 fC. The step with the 5 ps time constant must leave the struck node and the 50 ps step return to it, so that the node loses peak * (exp(-t / 50 ps) - exp(-t / 5 ps)). We checked the pair alone into a grounded node, where it delivers 3.00 fC and 10.01 fC for 3 fC and 10 fC asked. The bench now stops with an error when no charge up to 80 fC upsets the cell, which is how this showed.
