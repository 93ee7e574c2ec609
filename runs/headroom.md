Written by runs/headroom.py (make run-headroom) from operating points of the op-amp schematic
as a follower at 0.9 V with a 2 pF load. The comparator devices rest in triode or off by design.

| device | id (uA) | vds (mV) | vdsat (mV) | margin (mV) | verdict |
|---|---|---|---|---|---|
| **tt** | | | | | 0 misses |
| xbias.xmab_r | 9.86 | 723 | 59 | 664 | ok |
| xbias.xmn_r | 9.86 | 641 | 88 | 553 | ok |
| xbias.xmsink_p | 9.83 | 605 | 88 | 517 | ok |
| xbias.xmp_r | 9.83 | 1194 | 183 | 1011 | ok |
| xbias.xmpc_r | 9.60 | 1121 | 116 | 1006 | ok |
| xbias.xmsink_pc | 9.60 | 401 | 88 | 313 | ok |
| xbias.xmsrc_nc | 9.67 | 678 | 183 | 496 | ok |
| xbias.xmnc_r | 9.67 | 746 | 85 | 661 | ok |
| xin.xmtail | 61.44 | 234 | 88 | 146 | ok |
| xin.xm1 | 30.73 | 1069 | 76 | 993 | ok |
| xin.xm2 | 30.71 | 1072 | 76 | 995 | ok |
| xin.xmf1 | 69.15 | 271 | 178 | 93 | ok |
| xin.xmf2 | 69.12 | 269 | 178 | 91 | ok |
| xout.xmc1 | 38.41 | 702 | 117 | 585 | ok |
| xout.xmc2 | 38.41 | 404 | 118 | 287 | ok |
| xout.xmmc1 | 38.41 | 452 | 86 | 366 | ok |
| xout.xmm1 | 38.41 | 269 | 143 | 127 | ok |
| xout.xmmc2 | 38.41 | 268 | 87 | 181 | ok |
| xout.xmm2 | 38.41 | 267 | 143 | 124 | ok |
| xout.xmab | 38.41 | 485 | 59 | 426 | ok |
| xout.xmps | 0.60 | 16 | 51 | -35 | comparator |
| xout.xmmin | 0.60 | 1784 | 88 | 1696 | comparator |
| xout.xminvp | 0.00 | 1800 | 43 | 1757 | comparator |
| xout.xminvn | 0.00 | 0 | 682 | -682 | comparator |
| xout.xmx | 0.00 | 485 | 44 | 442 | comparator |
| xout.xmp | 101.15 | 900 | 62 | 838 | ok |
| xout.xmn | 101.15 | 900 | 88 | 812 | ok |
| tail: xin.xmtail | 61.44 | design 60 uA | | +2 % | ok |
| folding sources: xin.xmf1 | 69.15 | design 70 uA | | -1 % | ok |
| folding sources: xin.xmf2 | 69.12 | design 70 uA | | -1 % | ok |
| summing branches: xout.xmc1 | 38.41 | design 40 uA | | -4 % | ok |
| summing branches: xout.xmc2 | 38.41 | design 40 uA | | -4 % | ok |
| bias branches: xbias.xmsink_p | 9.83 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.60 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.67 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.86 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 101.15 | design 100 uA | | +1 % | ok |
| **ss_hot** | | | | | 0 misses |
| xbias.xmab_r | 9.87 | 687 | 75 | 612 | ok |
| xbias.xmn_r | 9.87 | 617 | 108 | 508 | ok |
| xbias.xmsink_p | 9.85 | 595 | 108 | 487 | ok |
| xbias.xmp_r | 9.85 | 1104 | 211 | 893 | ok |
| xbias.xmpc_r | 9.61 | 1019 | 133 | 885 | ok |
| xbias.xmsink_pc | 9.61 | 362 | 108 | 253 | ok |
| xbias.xmsrc_nc | 9.64 | 533 | 211 | 322 | ok |
| xbias.xmnc_r | 9.64 | 735 | 109 | 627 | ok |
| xin.xmtail | 62.58 | 257 | 109 | 148 | ok |
| xin.xm1 | 31.30 | 869 | 96 | 773 | ok |
| xin.xm2 | 31.27 | 872 | 95 | 777 | ok |
| xin.xmf1 | 70.83 | 311 | 206 | 104 | ok |
| xin.xmf2 | 70.79 | 307 | 206 | 101 | ok |
| xout.xmc1 | 39.53 | 549 | 136 | 413 | ok |
| xout.xmc2 | 39.52 | 251 | 138 | 113 | ok |
| xout.xmmc1 | 39.53 | 410 | 110 | 300 | ok |
| xout.xmm1 | 39.53 | 301 | 178 | 123 | ok |
| xout.xmmc2 | 39.52 | 191 | 112 | 78 | ok |
| xout.xmm2 | 39.52 | 297 | 178 | 119 | ok |
| xout.xmab | 39.52 | 525 | 75 | 450 | ok |
| xout.xmps | 0.55 | 9 | 69 | -60 | comparator |
| xout.xmmin | 0.55 | 1691 | 106 | 1585 | comparator |
| xout.xminvp | 0.00 | 1700 | 53 | 1647 | comparator |
| xout.xminvn | 0.00 | 0 | 750 | -750 | comparator |
| xout.xmx | 0.00 | 525 | 55 | 470 | comparator |
| xout.xmp | 101.63 | 800 | 75 | 725 | ok |
| xout.xmn | 101.63 | 900 | 108 | 792 | ok |
| tail: xin.xmtail | 62.58 | design 60 uA | | +4 % | ok |
| folding sources: xin.xmf1 | 70.83 | design 70 uA | | +1 % | ok |
| folding sources: xin.xmf2 | 70.79 | design 70 uA | | +1 % | ok |
| summing branches: xout.xmc1 | 39.53 | design 40 uA | | -1 % | ok |
| summing branches: xout.xmc2 | 39.52 | design 40 uA | | -1 % | ok |
| bias branches: xbias.xmsink_p | 9.85 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.61 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.64 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmn_r | 9.87 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 101.63 | design 100 uA | | +2 % | ok |
| **ff_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.86 | 757 | 46 | 712 | ok |
| xbias.xmn_r | 9.86 | 665 | 70 | 595 | ok |
| xbias.xmsink_p | 9.82 | 632 | 70 | 562 | ok |
| xbias.xmp_r | 9.82 | 1267 | 156 | 1111 | ok |
| xbias.xmpc_r | 9.60 | 1207 | 99 | 1108 | ok |
| xbias.xmsink_pc | 9.60 | 455 | 70 | 385 | ok |
| xbias.xmsrc_nc | 9.69 | 818 | 156 | 662 | ok |
| xbias.xmnc_r | 9.69 | 759 | 66 | 693 | ok |
| xin.xmtail | 60.02 | 213 | 70 | 143 | ok |
| xin.xm1 | 30.02 | 1263 | 59 | 1204 | ok |
| xin.xm2 | 30.00 | 1265 | 59 | 1206 | ok |
| xin.xmf1 | 67.23 | 234 | 151 | 83 | ok |
| xin.xmf2 | 67.20 | 232 | 151 | 81 | ok |
| xout.xmc1 | 37.21 | 848 | 99 | 750 | ok |
| xout.xmc2 | 37.20 | 526 | 99 | 426 | ok |
| xout.xmmc1 | 37.21 | 494 | 65 | 429 | ok |
| xout.xmm1 | 37.21 | 238 | 111 | 127 | ok |
| xout.xmmc2 | 37.20 | 342 | 66 | 277 | ok |
| xout.xmm2 | 37.20 | 236 | 111 | 125 | ok |
| xout.xmab | 37.20 | 477 | 45 | 432 | ok |
| xout.xmps | 0.62 | 179 | 37 | 142 | comparator |
| xout.xmmin | 0.62 | 1721 | 70 | 1651 | comparator |
| xout.xminvp | 0.00 | 1900 | 34 | 1866 | comparator |
| xout.xminvn | 0.00 | 0 | 546 | -546 | comparator |
| xout.xmx | 0.00 | 477 | 34 | 444 | comparator |
| xout.xmp | 100.83 | 1000 | 50 | 949 | ok |
| xout.xmn | 100.83 | 900 | 70 | 830 | ok |
| tail: xin.xmtail | 60.02 | design 60 uA | | +0 % | ok |
| folding sources: xin.xmf1 | 67.23 | design 70 uA | | -4 % | ok |
| folding sources: xin.xmf2 | 67.20 | design 70 uA | | -4 % | ok |
| summing branches: xout.xmc1 | 37.21 | design 40 uA | | -7 % | ok |
| summing branches: xout.xmc2 | 37.20 | design 40 uA | | -7 % | ok |
| bias branches: xbias.xmsink_p | 9.82 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.60 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.69 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.86 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 100.83 | design 100 uA | | +1 % | ok |
| **ss_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.85 | 796 | 46 | 749 | ok |
| xbias.xmn_r | 9.85 | 696 | 71 | 626 | ok |
| xbias.xmsink_p | 9.50 | 407 | 71 | 337 | ok |
| xbias.xmp_r | 9.50 | 1292 | 156 | 1135 | ok |
| xbias.xmpc_r | 9.07 | 1245 | 99 | 1146 | ok |
| xbias.xmsink_pc | 9.08 | 175 | 71 | 104 | ok |
| xbias.xmsrc_nc | 9.26 | 512 | 156 | 355 | ok |
| xbias.xmnc_r | 9.26 | 803 | 66 | 737 | ok |
| xin.xmtail | 60.61 | 186 | 71 | 115 | ok |
| xin.xm1 | 30.30 | 1002 | 60 | 942 | ok |
| xin.xm2 | 30.31 | 1001 | 60 | 941 | ok |
| xin.xmf1 | 66.69 | 273 | 152 | 121 | ok |
| xin.xmf2 | 66.70 | 273 | 152 | 122 | ok |
| xout.xmc1 | 36.39 | 551 | 100 | 450 | ok |
| xout.xmc2 | 36.39 | 629 | 100 | 529 | ok |
| xout.xmmc1 | 36.39 | 490 | 66 | 423 | ok |
| xout.xmm1 | 36.39 | 276 | 111 | 165 | ok |
| xout.xmmc2 | 36.39 | 307 | 67 | 240 | ok |
| xout.xmm2 | 36.39 | 274 | 111 | 164 | ok |
| xout.xmab | 36.39 | 105 | 48 | 58 | ok |
| xout.xmps | 0.44 | 8 | 43 | -35 | comparator |
| xout.xmmin | 0.44 | 1692 | 64 | 1627 | comparator |
| xout.xminvp | 0.00 | 1700 | 33 | 1667 | comparator |
| xout.xminvn | 0.00 | 0 | 521 | -521 | comparator |
| xout.xmx | 0.00 | 105 | 34 | 71 | comparator |
| xout.xmp | 94.05 | 800 | 50 | 750 | ok |
| xout.xmn | 94.05 | 900 | 69 | 831 | ok |
| tail: xin.xmtail | 60.61 | design 60 uA | | +1 % | ok |
| folding sources: xin.xmf1 | 66.69 | design 70 uA | | -5 % | ok |
| folding sources: xin.xmf2 | 66.70 | design 70 uA | | -5 % | ok |
| summing branches: xout.xmc1 | 36.39 | design 40 uA | | -9 % | ok |
| summing branches: xout.xmc2 | 36.39 | design 40 uA | | -9 % | ok |
| bias branches: xbias.xmsink_p | 9.50 | design 10 uA | | -5 % | ok |
| bias branches: xbias.xmsink_pc | 9.08 | design 10 uA | | -9 % | ok |
| bias branches: xbias.xmsrc_nc | 9.26 | design 10 uA | | -7 % | ok |
| bias branches: xbias.xmn_r | 9.85 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 94.05 | design 100 uA | | -6 % | ok |
| **ff_hot_low** | | | | | 2 misses |
| xbias.xmab_r | 9.88 | 648 | 74 | 574 | ok |
| xbias.xmn_r | 9.88 | 585 | 107 | 478 | ok |
| xbias.xmsink_p | 9.91 | 623 | 107 | 516 | ok |
| xbias.xmp_r | 9.91 | 1076 | 208 | 868 | ok |
| xbias.xmpc_r | 9.76 | 970 | 131 | 839 | ok |
| xbias.xmsink_pc | 9.76 | 469 | 107 | 362 | ok |
| xbias.xmsrc_nc | 9.77 | 665 | 208 | 456 | ok |
| xbias.xmnc_r | 9.77 | 685 | 106 | 578 | ok |
| xin.xmtail | 62.03 | 283 | 107 | 176 | ok |
| xin.xm1 | 31.11 | 950 | 95 | 856 | ok |
| xin.xm2 | 30.92 | 960 | 94 | 865 | ok |
| xin.xmf1 | 69.30 | 256 | 203 | 52 | ok |
| xin.xmf2 | 69.09 | 248 | 203 | 44 | MISS |
| xout.xmc1 | 38.18 | 679 | 131 | 548 | ok |
| xout.xmc2 | 38.17 | 150 | 136 | 14 | MISS |
| xout.xmmc1 | 38.18 | 416 | 106 | 310 | ok |
| xout.xmm1 | 38.18 | 254 | 175 | 79 | ok |
| xout.xmmc2 | 38.17 | 241 | 108 | 133 | ok |
| xout.xmm2 | 38.17 | 252 | 175 | 77 | ok |
| xout.xmab | 38.17 | 714 | 73 | 641 | ok |
| xout.xmps | 0.76 | 23 | 63 | -39 | comparator |
| xout.xmmin | 0.76 | 1677 | 114 | 1563 | comparator |
| xout.xminvp | 0.00 | 1700 | 54 | 1646 | comparator |
| xout.xminvn | 0.00 | 0 | 764 | -764 | comparator |
| xout.xmx | 0.00 | 714 | 55 | 660 | comparator |
| xout.xmp | 105.01 | 799 | 76 | 723 | ok |
| xout.xmn | 105.01 | 900 | 109 | 792 | ok |
| tail: xin.xmtail | 62.03 | design 60 uA | | +3 % | ok |
| folding sources: xin.xmf1 | 69.30 | design 70 uA | | -1 % | ok |
| folding sources: xin.xmf2 | 69.09 | design 70 uA | | -1 % | ok |
| summing branches: xout.xmc1 | 38.18 | design 40 uA | | -5 % | ok |
| summing branches: xout.xmc2 | 38.17 | design 40 uA | | -5 % | ok |
| bias branches: xbias.xmsink_p | 9.91 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.76 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsrc_nc | 9.77 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmn_r | 9.88 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 105.01 | design 100 uA | | +5 % | ok |

misses: 2
