Written by doc/plots/read_instant.py from one tone run at ss_hot, with every leaf extracted from its layout (C only):

    signoff sim signoff/rietrackhold.toml tone --corner ss_hot -j 1 --out build/plots/read_instant

The run's tone.dat is sampled again at each read instant after the hold edges, and the spectrum is taken as the tone bench takes it (64 points, tone in bin 15, the first two samples dropped). The bench itself reads at 240 ns.

| read instant (ns) | SFDR (dB) | SNDR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| 170 | 89.4 | 86.2 | -89.4 | -91.4 |
| 180 | 95.5 | 92.3 | -96.6 | -95.5 |
| 190 | 94.9 | 92.8 | -94.9 | -98.6 |
| 200 | 94.2 | 92.5 | -94.2 | -99.9 |
| 210 | 94.3 | 92.6 | -94.3 | -100.2 |
| 220 | 94.5 | 92.7 | -94.5 | -100.2 |
| 230 | 94.7 | 92.9 | -94.7 | -100.3 |
| 240 | 94.8 | 93.0 | -94.8 | -100.2 |
| 245 | 94.9 | 93.0 | -94.9 | -100.2 |

The hold phase starts to fall 245.0 ns after its edge and is low 0.3 ns later, so 245 ns is the last read instant that lies in hold.
