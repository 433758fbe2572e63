| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|Vout/Iin\| at 1 MHz, on a photocurrent of idc | at least 15, at most 28 | 28.4 | kohm | tt idc=5u | 15.9 | 28.4 | missed |
| first fall 3 dB below the 1 MHz transimpedance, on a photocurrent of idc | at least 150 | 156 | MHz | ss idc=5u | 156 | 185.5 | met |
| input-referred noise current, integrated from 1 kHz to 150 MHz | at most 50 | 21.1 | nA | ss | 12.9 | 21.1 | met |
| 10 uA peak-to-peak sine at 10 MHz into the input, on a photocurrent of idc | at most 1 | 0.925 | % | ss idc=0 | 0.0575 | 0.925 | met |
| every one of 3 mismatch samples | at most 800 | 251.1 | uA | tt sample 2 | 238.9 | 251.1 | met |
| peak-to-peak input at 10 MHz where the fundamental gain has fallen 1 dB | at least 40 | 38.51 | uA | ss | 38.51 | 41.48 | missed (stretch) |
| standard deviation of the output DC level over 3 mismatch samples | at most 10 | 3.21 | mV | tt, sigma of 3 samples | 3.21 | 3.21 | met (stretch) |
| drawn area of the block | at most 2500 | 729.38 | um2 | the bounding box of tia3 | 729.38 | 729.38 | met (stretch) |
| small-signal gain at 1 kHz, input held at the trip point | at least 1.6, at most 2.4 | 2.0013 |  | tt | 2.0013 | 2.00645 | met |
