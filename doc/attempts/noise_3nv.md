# noise_3nv

The stretch row asks for 3 nV/rtHz of input-referred noise at 2 GHz at the slow corner. It gates nothing. The binding noise row (4 nV/rtHz) is met.

## Figures

The noise bench (`signoff sim signoff/quedal.toml noise --corner slow`, .noise at the calibrated code on Magic's netlist of the drawn core with its fingers merged) gave 3.54 nV/rtHz with L = 0.4 nH and k = 1.085, and 3.54 nV/rtHz again with L = 0.36 nH and k = 1.10. On Magic's netlist as extracted, with 80-finger followers, L = 0.47 nH and the DAC unit at 1.0 µA, it gives 3.81 nV/rtHz (CI run of cd3bf62), because the cells now run at less current for the same flatness. The model bench shares the noise power at tt as the loads 30%, the M1 devices 20%, the R1 resistors 19%, the followers 17%, the followers' current sources 10% and the termination 2% (model, signoff sim model at tt on commit e7f6cda).

## Analysis

No device dominates, so no single change reaches 3 nV/rtHz. Scaling every stage's widths and currents by m, with R1 and L scaled by 1/m, keeps the transfer function and lowers the input-referred noise voltage by the square root of m. 3 nV/rtHz needs m = (3.81/3)² = 1.61 at slow, which takes the 18.9 mW at tt to about 30 mW, beyond the 22 mW power row. The loads' share could fall with a lower gm/ID, but a longer load adds drain capacitance (0.7 pF more at twice the length in the first sizing), which moves the flat point and the delay deviation. No design change aimed at this row was simulated, so the row has fewer than three recorded attempts.
