Written by doc/plots/read_instant.py from one tone run at ss_hot, with every leaf extracted from its layout (C only):

    signoff sim signoff/rietrackhold.toml tone --corner ss_hot -j 1 --out build/plots/read_instant

The run's tone.dat is sampled again at each read instant after the hold edges, and the spectrum is taken as the tone bench takes it (64 points, tone in bin 15, the first two samples dropped). The bench itself reads at 240 ns.

| read instant (ns) | SFDR (dB) | SNDR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| 170 | 80.2 | 79.5 | -80.2 | -102.2 |
| 180 | 82.4 | 81.5 | -82.4 | -107.6 |
| 190 | 83.4 | 82.3 | -83.4 | -107.5 |
| 200 | 83.8 | 82.5 | -83.8 | -105.5 |
| 210 | 83.9 | 82.6 | -83.9 | -104.7 |
| 220 | 83.9 | 82.6 | -83.9 | -104.3 |
| 230 | 84.0 | 82.7 | -84.0 | -104.3 |
| 240 | 84.0 | 82.7 | -84.0 | -104.3 |
| 245 | 84.0 | 82.7 | -84.0 | -104.2 |

The hold phase starts to fall 245.0 ns after its edge and is low 0.3 ns later, so 245 ns is the last read instant that lies in hold.
