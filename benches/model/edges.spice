* Pulser of the model comparison: 50 ohm, 20 ns 10-90 % edges, each edge alone.
* The controls reach transmit at 420 ns; txp rises at 500 ns, txn at 560 ns, and both fall back.
vpulse_p pulse_p 0 pwl(0 0 500n 0 525n {vdd5} 620n {vdd5} 645n 0)
vpulse_n pulse_n 0 pwl(0 0 560n 0 585n {vdd5} 680n {vdd5} 705n 0)
rsource_p pulse_p txp 50
rsource_n pulse_n txn 50
