two-pole loop with a known gain for the probe of benches/loop.sp
* OUT is driven by a transconductor with its load, GATE carries a load of
* its own, and an inverting stage with one pole returns GATE to the
* transconductor's input. Cdl adds to that pole in the second run.

G1 0 OUT R 0 1u
Rout OUT 0 100meg
Cout OUT 0 5p
Rgate GATE 0 1g
Cgate GATE 0 0.2p
E1 M 0 GATE 0 -1
Rpole M R 1k
Cpole R 0 0.8n
Cdl R 0 1f
Vprobe GATE OUT dc 0 ac 0
Iprobe 0 OUT dc 0 ac 0
