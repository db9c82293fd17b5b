# Mixer Monte Carlo

| Figure | Value | Limit | Status |
|---|---|---|---|
| Samples | 200 | 40 at sign-off |  |
| Offset mean | 1.008 mV |  |  |
| Offset sigma, sample formula (ddof = 1) | 5.104 mV | at most 5 mV | missed |
| Offset mean - 3 sigma | -14.303 mV | at least -15 mV | met |
| Offset mean + 3 sigma | 16.319 mV | at most 15 mV | missed |
| Worst LO-to-IF feedthrough (sample 100) | -44.66 dBc | at most -40 dBc | met |
| Samples over -40 dBc | 0 of 200 (0.0 %) | none | met |
