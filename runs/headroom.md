Written by runs/headroom.py (make run-headroom) from operating points of the op-amp schematic
as a follower at 0.9 V with a 2 pF load. The comparator devices rest in triode or off by design,
and the pass pair of the pcas low-pass carries no current.

| device | id (uA) | vds (mV) | vdsat (mV) | margin (mV) | verdict |
|---|---|---|---|---|---|
| **tt** | | | | | 0 misses |
| xbias.xmab_r | 9.86 | 723 | 59 | 664 | ok |
| xbias.xmn_r | 9.86 | 641 | 88 | 553 | ok |
| xbias.xmsink_p | 9.86 | 635 | 88 | 547 | ok |
| xbias.xmp_r | 9.86 | 1165 | 159 | 1005 | ok |
| xbias.xmpc_r | 9.79 | 1012 | 89 | 923 | ok |
| xbias.xmsink_pc | 9.74 | 520 | 88 | 432 | ok |
| xbias.xmsink_lp | 9.74 | 520 | 88 | 432 | ok |
| xbias.xmsrc_lp | 9.69 | 630 | 159 | 470 | ok |
| xbias.xmlp_r | 9.69 | 650 | 49 | 601 | ok |
| xbias.xmpc_lp1 | 0.00 | 0 | 65 | -65 | pass pair |
| xbias.xmpc_lp2 | 0.00 | 0 | 65 | -65 | pass pair |
| xbias.xmsrc_nc | 9.70 | 666 | 159 | 507 | ok |
| xbias.xmnc_r | 9.70 | 748 | 85 | 663 | ok |
| xin.xmtail | 71.86 | 244 | 88 | 156 | ok |
| xin.xm1 | 35.94 | 1036 | 71 | 965 | ok |
| xin.xm2 | 35.92 | 1039 | 71 | 968 | ok |
| xin.xmf1 | 79.82 | 256 | 156 | 100 | ok |
| xin.xmf2 | 79.79 | 253 | 156 | 98 | ok |
| xout.xmc1 | 43.88 | 688 | 93 | 594 | ok |
| xout.xmc2 | 43.87 | 420 | 94 | 325 | ok |
| xout.xmmc1 | 43.88 | 477 | 89 | 387 | ok |
| xout.xmm1 | 43.88 | 259 | 151 | 108 | ok |
| xout.xmmc2 | 43.87 | 259 | 91 | 168 | ok |
| xout.xmm2 | 43.87 | 256 | 151 | 105 | ok |
| xout.xmab | 43.87 | 491 | 61 | 430 | ok |
| xout.xmps | 0.60 | 16 | 51 | -35 | comparator |
| xout.xmmin | 0.60 | 1784 | 88 | 1696 | comparator |
| xout.xminvp | 0.00 | 1800 | 43 | 1757 | comparator |
| xout.xminvn | 0.00 | 0 | 682 | -682 | comparator |
| xout.xmx | 0.00 | 491 | 43 | 447 | comparator |
| xout.xmp | 138.39 | 900 | 62 | 838 | ok |
| xout.xmn | 138.39 | 900 | 85 | 815 | ok |
| tail: xin.xmtail | 71.86 | design 70 uA | | +3 % | ok |
| folding sources: xin.xmf1 | 79.82 | design 80 uA | | -0 % | ok |
| folding sources: xin.xmf2 | 79.79 | design 80 uA | | -0 % | ok |
| summing branches: xout.xmc1 | 43.88 | design 45 uA | | -2 % | ok |
| summing branches: xout.xmc2 | 43.87 | design 45 uA | | -3 % | ok |
| bias branches: xbias.xmsink_p | 9.86 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.74 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsink_lp | 9.74 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_lp | 9.69 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_nc | 9.70 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.86 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 138.39 | design 140 uA | | -1 % | ok |
| **ss_hot** | | | | | 0 misses |
| xbias.xmab_r | 9.87 | 687 | 75 | 612 | ok |
| xbias.xmn_r | 9.87 | 617 | 108 | 508 | ok |
| xbias.xmsink_p | 9.88 | 630 | 108 | 522 | ok |
| xbias.xmp_r | 9.88 | 1069 | 184 | 885 | ok |
| xbias.xmpc_r | 9.81 | 888 | 104 | 784 | ok |
| xbias.xmsink_pc | 9.76 | 504 | 108 | 395 | ok |
| xbias.xmsink_lp | 9.76 | 504 | 108 | 395 | ok |
| xbias.xmsrc_lp | 9.72 | 592 | 184 | 408 | ok |
| xbias.xmlp_r | 9.72 | 603 | 61 | 542 | ok |
| xbias.xmpc_lp1 | 0.00 | 0 | 75 | -75 | pass pair |
| xbias.xmpc_lp2 | 0.00 | 0 | 75 | -75 | pass pair |
| xbias.xmsrc_nc | 9.68 | 519 | 184 | 335 | ok |
| xbias.xmnc_r | 9.68 | 738 | 109 | 629 | ok |
| xin.xmtail | 73.21 | 269 | 109 | 160 | ok |
| xin.xm1 | 36.62 | 830 | 89 | 741 | ok |
| xin.xm2 | 36.60 | 833 | 89 | 744 | ok |
| xin.xmf1 | 81.56 | 293 | 181 | 112 | ok |
| xin.xmf2 | 81.52 | 290 | 181 | 109 | ok |
| xout.xmc1 | 44.94 | 533 | 109 | 424 | ok |
| xout.xmc2 | 44.93 | 268 | 110 | 158 | ok |
| xout.xmmc1 | 44.94 | 439 | 115 | 324 | ok |
| xout.xmm1 | 44.94 | 289 | 188 | 100 | ok |
| xout.xmmc2 | 44.92 | 181 | 118 | 63 | ok |
| xout.xmm2 | 44.92 | 284 | 189 | 96 | ok |
| xout.xmab | 44.93 | 531 | 77 | 454 | ok |
| xout.xmps | 0.55 | 9 | 69 | -60 | comparator |
| xout.xmmin | 0.55 | 1691 | 106 | 1585 | comparator |
| xout.xminvp | 0.00 | 1700 | 53 | 1647 | comparator |
| xout.xminvn | 0.00 | 0 | 750 | -750 | comparator |
| xout.xmx | 0.00 | 531 | 55 | 476 | comparator |
| xout.xmp | 139.42 | 800 | 75 | 725 | ok |
| xout.xmn | 139.42 | 900 | 105 | 795 | ok |
| tail: xin.xmtail | 73.21 | design 70 uA | | +5 % | ok |
| folding sources: xin.xmf1 | 81.56 | design 80 uA | | +2 % | ok |
| folding sources: xin.xmf2 | 81.52 | design 80 uA | | +2 % | ok |
| summing branches: xout.xmc1 | 44.94 | design 45 uA | | -0 % | ok |
| summing branches: xout.xmc2 | 44.93 | design 45 uA | | -0 % | ok |
| bias branches: xbias.xmsink_p | 9.88 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.76 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_lp | 9.76 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsrc_lp | 9.72 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_nc | 9.68 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.87 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 139.42 | design 140 uA | | -0 % | ok |
| **ff_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.86 | 757 | 46 | 712 | ok |
| xbias.xmn_r | 9.86 | 665 | 70 | 595 | ok |
| xbias.xmsink_p | 9.85 | 656 | 70 | 586 | ok |
| xbias.xmp_r | 9.85 | 1243 | 136 | 1107 | ok |
| xbias.xmpc_r | 9.79 | 1118 | 76 | 1042 | ok |
| xbias.xmsink_pc | 9.72 | 553 | 70 | 483 | ok |
| xbias.xmsink_lp | 9.72 | 553 | 70 | 483 | ok |
| xbias.xmsrc_lp | 9.66 | 653 | 136 | 517 | ok |
| xbias.xmlp_r | 9.66 | 694 | 38 | 656 | ok |
| xbias.xmpc_lp1 | 0.00 | 0 | 54 | -54 | pass pair |
| xbias.xmpc_lp2 | 0.00 | 0 | 54 | -54 | pass pair |
| xbias.xmsrc_nc | 9.72 | 808 | 136 | 672 | ok |
| xbias.xmnc_r | 9.72 | 760 | 66 | 695 | ok |
| xin.xmtail | 70.18 | 222 | 70 | 152 | ok |
| xin.xm1 | 35.11 | 1235 | 55 | 1180 | ok |
| xin.xm2 | 35.07 | 1238 | 55 | 1183 | ok |
| xin.xmf1 | 77.85 | 221 | 132 | 89 | ok |
| xin.xmf2 | 77.81 | 219 | 132 | 87 | ok |
| xout.xmc1 | 42.74 | 836 | 79 | 757 | ok |
| xout.xmc2 | 42.73 | 539 | 79 | 459 | ok |
| xout.xmmc1 | 42.74 | 515 | 68 | 447 | ok |
| xout.xmm1 | 42.74 | 229 | 118 | 111 | ok |
| xout.xmmc2 | 42.73 | 334 | 69 | 265 | ok |
| xout.xmm2 | 42.73 | 227 | 118 | 109 | ok |
| xout.xmab | 42.73 | 482 | 47 | 436 | ok |
| xout.xmps | 0.62 | 182 | 37 | 145 | comparator |
| xout.xmmin | 0.62 | 1718 | 70 | 1648 | comparator |
| xout.xminvp | 0.00 | 1900 | 34 | 1866 | comparator |
| xout.xminvn | 0.00 | 0 | 545 | -545 | comparator |
| xout.xmx | 0.00 | 482 | 34 | 449 | comparator |
| xout.xmp | 137.35 | 1000 | 50 | 949 | ok |
| xout.xmn | 137.35 | 900 | 68 | 832 | ok |
| tail: xin.xmtail | 70.18 | design 70 uA | | +0 % | ok |
| folding sources: xin.xmf1 | 77.85 | design 80 uA | | -3 % | ok |
| folding sources: xin.xmf2 | 77.81 | design 80 uA | | -3 % | ok |
| summing branches: xout.xmc1 | 42.74 | design 45 uA | | -5 % | ok |
| summing branches: xout.xmc2 | 42.73 | design 45 uA | | -5 % | ok |
| bias branches: xbias.xmsink_p | 9.85 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.72 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsink_lp | 9.72 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_lp | 9.66 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_nc | 9.72 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.86 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 137.35 | design 140 uA | | -2 % | ok |
| **ss_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.85 | 796 | 46 | 749 | ok |
| xbias.xmn_r | 9.85 | 696 | 71 | 626 | ok |
| xbias.xmsink_p | 9.54 | 432 | 71 | 362 | ok |
| xbias.xmp_r | 9.54 | 1267 | 136 | 1131 | ok |
| xbias.xmpc_r | 9.24 | 1147 | 75 | 1071 | ok |
| xbias.xmsink_pc | 9.32 | 283 | 71 | 212 | ok |
| xbias.xmsink_lp | 9.32 | 283 | 71 | 212 | ok |
| xbias.xmsrc_lp | 9.39 | 740 | 136 | 604 | ok |
| xbias.xmlp_r | 9.39 | 677 | 37 | 640 | ok |
| xbias.xmpc_lp1 | 0.00 | 0 | 54 | -54 | pass pair |
| xbias.xmpc_lp2 | 0.00 | 0 | 54 | -54 | pass pair |
| xbias.xmsrc_nc | 9.29 | 499 | 136 | 363 | ok |
| xbias.xmnc_r | 9.29 | 805 | 67 | 739 | ok |
| xin.xmtail | 70.94 | 195 | 71 | 124 | ok |
| xin.xm1 | 35.46 | 967 | 56 | 911 | ok |
| xin.xm2 | 35.47 | 966 | 56 | 910 | ok |
| xin.xmf1 | 76.95 | 259 | 132 | 126 | ok |
| xin.xmf2 | 76.96 | 260 | 132 | 127 | ok |
| xout.xmc1 | 41.49 | 537 | 80 | 458 | ok |
| xout.xmc2 | 41.48 | 643 | 79 | 564 | ok |
| xout.xmmc1 | 41.49 | 511 | 69 | 442 | ok |
| xout.xmm1 | 41.49 | 267 | 117 | 150 | ok |
| xout.xmmc2 | 41.48 | 297 | 70 | 227 | ok |
| xout.xmm2 | 41.48 | 265 | 117 | 147 | ok |
| xout.xmab | 41.48 | 110 | 49 | 61 | ok |
| xout.xmps | 0.44 | 8 | 43 | -35 | comparator |
| xout.xmmin | 0.44 | 1692 | 64 | 1627 | comparator |
| xout.xminvp | 0.00 | 1700 | 33 | 1667 | comparator |
| xout.xminvn | 0.00 | 0 | 521 | -521 | comparator |
| xout.xmx | 0.00 | 110 | 34 | 76 | comparator |
| xout.xmp | 128.94 | 800 | 50 | 750 | ok |
| xout.xmn | 128.94 | 900 | 67 | 833 | ok |
| tail: xin.xmtail | 70.94 | design 70 uA | | +1 % | ok |
| folding sources: xin.xmf1 | 76.95 | design 80 uA | | -4 % | ok |
| folding sources: xin.xmf2 | 76.96 | design 80 uA | | -4 % | ok |
| summing branches: xout.xmc1 | 41.49 | design 45 uA | | -8 % | ok |
| summing branches: xout.xmc2 | 41.48 | design 45 uA | | -8 % | ok |
| bias branches: xbias.xmsink_p | 9.54 | design 10 uA | | -5 % | ok |
| bias branches: xbias.xmsink_pc | 9.32 | design 10 uA | | -7 % | ok |
| bias branches: xbias.xmsink_lp | 9.32 | design 10 uA | | -7 % | ok |
| bias branches: xbias.xmsrc_lp | 9.39 | design 10 uA | | -6 % | ok |
| bias branches: xbias.xmsrc_nc | 9.29 | design 10 uA | | -7 % | ok |
| bias branches: xbias.xmn_r | 9.85 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 128.94 | design 140 uA | | -8 % | ok |
| **ff_hot_low** | | | | | 0 misses |
| xbias.xmab_r | 9.88 | 648 | 74 | 574 | ok |
| xbias.xmn_r | 9.88 | 585 | 107 | 478 | ok |
| xbias.xmsink_p | 9.94 | 657 | 107 | 550 | ok |
| xbias.xmp_r | 9.94 | 1042 | 182 | 860 | ok |
| xbias.xmpc_r | 10.03 | 854 | 103 | 751 | ok |
| xbias.xmsink_pc | 9.88 | 593 | 107 | 486 | ok |
| xbias.xmsink_lp | 9.88 | 593 | 107 | 486 | ok |
| xbias.xmsrc_lp | 9.74 | 520 | 182 | 338 | ok |
| xbias.xmlp_r | 9.74 | 586 | 61 | 525 | ok |
| xbias.xmpc_lp1 | 0.00 | 0 | 79 | -79 | pass pair |
| xbias.xmpc_lp2 | 0.00 | 0 | 79 | -78 | pass pair |
| xbias.xmsrc_nc | 9.81 | 653 | 182 | 471 | ok |
| xbias.xmnc_r | 9.81 | 687 | 107 | 580 | ok |
| xin.xmtail | 72.52 | 295 | 107 | 188 | ok |
| xin.xm1 | 36.34 | 917 | 88 | 829 | ok |
| xin.xm2 | 36.18 | 925 | 88 | 837 | ok |
| xin.xmf1 | 80.21 | 242 | 179 | 63 | ok |
| xin.xmf2 | 80.02 | 235 | 179 | 56 | ok |
| xout.xmc1 | 43.86 | 662 | 106 | 556 | ok |
| xout.xmc2 | 43.84 | 163 | 109 | 54 | ok |
| xout.xmmc1 | 43.86 | 444 | 111 | 333 | ok |
| xout.xmm1 | 43.86 | 243 | 186 | 57 | ok |
| xout.xmmc2 | 43.84 | 233 | 113 | 120 | ok |
| xout.xmm2 | 43.84 | 240 | 186 | 54 | ok |
| xout.xmab | 43.84 | 721 | 75 | 646 | ok |
| xout.xmps | 0.76 | 23 | 62 | -39 | comparator |
| xout.xmmin | 0.76 | 1677 | 114 | 1563 | comparator |
| xout.xminvp | 0.00 | 1700 | 54 | 1646 | comparator |
| xout.xminvn | 0.00 | 0 | 764 | -764 | comparator |
| xout.xmx | 0.00 | 721 | 55 | 667 | comparator |
| xout.xmp | 142.99 | 800 | 76 | 724 | ok |
| xout.xmn | 142.99 | 900 | 105 | 795 | ok |
| tail: xin.xmtail | 72.52 | design 70 uA | | +4 % | ok |
| folding sources: xin.xmf1 | 80.21 | design 80 uA | | +0 % | ok |
| folding sources: xin.xmf2 | 80.02 | design 80 uA | | +0 % | ok |
| summing branches: xout.xmc1 | 43.86 | design 45 uA | | -3 % | ok |
| summing branches: xout.xmc2 | 43.84 | design 45 uA | | -3 % | ok |
| bias branches: xbias.xmsink_p | 9.94 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.88 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_lp | 9.88 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsrc_lp | 9.74 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmsrc_nc | 9.81 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmn_r | 9.88 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 142.99 | design 140 uA | | +2 % | ok |

misses: 0
