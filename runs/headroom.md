| device | id (uA) | vds (mV) | vdsat (mV) | margin (mV) | verdict |
|---|---|---|---|---|---|
| **tt** | | | | | 0 misses |
| xbias.xmab_r | 9.86 | 756 | 70 | 686 | ok |
| xbias.xmn_r | 9.86 | 641 | 88 | 553 | ok |
| xbias.xmsink_p | 9.82 | 605 | 88 | 517 | ok |
| xbias.xmp_r | 9.82 | 1194 | 183 | 1011 | ok |
| xbias.xmpc_r | 9.60 | 1121 | 116 | 1006 | ok |
| xbias.xmsink_pc | 9.60 | 402 | 88 | 313 | ok |
| xbias.xmsrc_nc | 9.67 | 679 | 183 | 496 | ok |
| xbias.xmnc_r | 9.67 | 746 | 85 | 661 | ok |
| xin.xmtail | 61.42 | 234 | 88 | 146 | ok |
| xin.xm1 | 30.72 | 1069 | 76 | 993 | ok |
| xin.xm2 | 30.70 | 1072 | 76 | 996 | ok |
| xin.xmf1 | 69.12 | 271 | 178 | 93 | ok |
| xin.xmf2 | 69.09 | 268 | 178 | 91 | ok |
| xout.xmc1 | 38.40 | 702 | 117 | 585 | ok |
| xout.xmc2 | 38.39 | 382 | 118 | 264 | ok |
| xout.xmmc1 | 38.40 | 452 | 86 | 366 | ok |
| xout.xmm1 | 38.40 | 269 | 143 | 126 | ok |
| xout.xmmc2 | 38.39 | 269 | 87 | 182 | ok |
| xout.xmm2 | 38.39 | 267 | 143 | 124 | ok |
| xout.xmab | 38.39 | 508 | 70 | 438 | ok |
| xout.xmps | 0.60 | 28 | 51 | -22 | comparator |
| xout.xmmin | 0.60 | 1772 | 88 | 1684 | comparator |
| xout.xminvp | 0.00 | 1800 | 43 | 1757 | comparator |
| xout.xminvn | 0.00 | 0 | 677 | -677 | comparator |
| xout.xmx | 0.00 | 508 | 44 | 465 | comparator |
| xout.xmp | 101.61 | 900 | 70 | 830 | ok |
| xout.xmn | 101.61 | 900 | 88 | 812 | ok |
| tail: xin.xmtail | 61.42 | design 60 uA | | +2 % | ok |
| folding sources: xin.xmf1 | 69.12 | design 70 uA | | -1 % | ok |
| folding sources: xin.xmf2 | 69.09 | design 70 uA | | -1 % | ok |
| summing branches: xout.xmc1 | 38.40 | design 40 uA | | -4 % | ok |
| summing branches: xout.xmc2 | 38.39 | design 40 uA | | -4 % | ok |
| bias branches: xbias.xmsink_p | 9.82 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.60 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.67 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.86 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 101.61 | design 100 uA | | +2 % | ok |
| **ss_hot** | | | | | 0 misses |
| xbias.xmab_r | 9.87 | 726 | 89 | 637 | ok |
| xbias.xmn_r | 9.87 | 617 | 108 | 508 | ok |
| xbias.xmsink_p | 9.85 | 595 | 108 | 487 | ok |
| xbias.xmp_r | 9.85 | 1104 | 211 | 893 | ok |
| xbias.xmpc_r | 9.60 | 1019 | 133 | 885 | ok |
| xbias.xmsink_pc | 9.60 | 362 | 108 | 254 | ok |
| xbias.xmsrc_nc | 9.64 | 533 | 211 | 323 | ok |
| xbias.xmnc_r | 9.64 | 735 | 108 | 627 | ok |
| xin.xmtail | 62.55 | 257 | 109 | 148 | ok |
| xin.xm1 | 31.29 | 869 | 95 | 773 | ok |
| xin.xm2 | 31.26 | 873 | 95 | 777 | ok |
| xin.xmf1 | 70.80 | 310 | 206 | 104 | ok |
| xin.xmf2 | 70.76 | 307 | 206 | 101 | ok |
| xout.xmc1 | 39.51 | 550 | 136 | 414 | ok |
| xout.xmc2 | 39.50 | 244 | 138 | 106 | ok |
| xout.xmmc1 | 39.51 | 410 | 110 | 300 | ok |
| xout.xmm1 | 39.51 | 301 | 178 | 123 | ok |
| xout.xmmc2 | 39.50 | 191 | 112 | 79 | ok |
| xout.xmm2 | 39.50 | 297 | 178 | 119 | ok |
| xout.xmab | 39.50 | 532 | 89 | 443 | ok |
| xout.xmps | 0.55 | 12 | 71 | -59 | comparator |
| xout.xmmin | 0.55 | 1688 | 106 | 1582 | comparator |
| xout.xminvp | 0.00 | 1700 | 53 | 1647 | comparator |
| xout.xminvn | 0.00 | 0 | 749 | -749 | comparator |
| xout.xmx | 0.00 | 532 | 55 | 478 | comparator |
| xout.xmp | 101.96 | 800 | 84 | 716 | ok |
| xout.xmn | 101.96 | 900 | 109 | 791 | ok |
| tail: xin.xmtail | 62.55 | design 60 uA | | +4 % | ok |
| folding sources: xin.xmf1 | 70.80 | design 70 uA | | +1 % | ok |
| folding sources: xin.xmf2 | 70.76 | design 70 uA | | +1 % | ok |
| summing branches: xout.xmc1 | 39.51 | design 40 uA | | -1 % | ok |
| summing branches: xout.xmc2 | 39.50 | design 40 uA | | -1 % | ok |
| bias branches: xbias.xmsink_p | 9.85 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.60 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.64 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmn_r | 9.87 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 101.96 | design 100 uA | | +2 % | ok |
| **ff_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.85 | 785 | 54 | 732 | ok |
| xbias.xmn_r | 9.85 | 665 | 70 | 595 | ok |
| xbias.xmsink_p | 9.82 | 632 | 70 | 562 | ok |
| xbias.xmp_r | 9.82 | 1267 | 156 | 1111 | ok |
| xbias.xmpc_r | 9.60 | 1207 | 99 | 1108 | ok |
| xbias.xmsink_pc | 9.60 | 455 | 70 | 385 | ok |
| xbias.xmsrc_nc | 9.69 | 819 | 156 | 662 | ok |
| xbias.xmnc_r | 9.69 | 759 | 66 | 693 | ok |
| xin.xmtail | 60.00 | 213 | 70 | 143 | ok |
| xin.xm1 | 30.02 | 1263 | 59 | 1204 | ok |
| xin.xm2 | 29.99 | 1266 | 59 | 1207 | ok |
| xin.xmf1 | 67.21 | 233 | 151 | 83 | ok |
| xin.xmf2 | 67.18 | 231 | 151 | 80 | ok |
| xout.xmc1 | 37.19 | 848 | 99 | 750 | ok |
| xout.xmc2 | 37.19 | 475 | 100 | 375 | ok |
| xout.xmmc1 | 37.19 | 494 | 65 | 429 | ok |
| xout.xmm1 | 37.19 | 238 | 111 | 126 | ok |
| xout.xmmc2 | 37.19 | 343 | 66 | 277 | ok |
| xout.xmm2 | 37.19 | 236 | 111 | 125 | ok |
| xout.xmab | 37.19 | 528 | 54 | 475 | ok |
| xout.xmps | 0.60 | 406 | 38 | 368 | comparator |
| xout.xmmin | 0.60 | 1494 | 70 | 1424 | comparator |
| xout.xminvp | 0.00 | 1900 | 34 | 1866 | comparator |
| xout.xminvn | 0.00 | 0 | 468 | -468 | comparator |
| xout.xmx | 0.00 | 528 | 34 | 495 | comparator |
| xout.xmp | 101.69 | 1000 | 59 | 941 | ok |
| xout.xmn | 101.69 | 900 | 70 | 830 | ok |
| tail: xin.xmtail | 60.00 | design 60 uA | | +0 % | ok |
| folding sources: xin.xmf1 | 67.21 | design 70 uA | | -4 % | ok |
| folding sources: xin.xmf2 | 67.18 | design 70 uA | | -4 % | ok |
| summing branches: xout.xmc1 | 37.19 | design 40 uA | | -7 % | ok |
| summing branches: xout.xmc2 | 37.19 | design 40 uA | | -7 % | ok |
| bias branches: xbias.xmsink_p | 9.82 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsink_pc | 9.60 | design 10 uA | | -4 % | ok |
| bias branches: xbias.xmsrc_nc | 9.69 | design 10 uA | | -3 % | ok |
| bias branches: xbias.xmn_r | 9.85 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 101.69 | design 100 uA | | +2 % | ok |
| **ss_cold** | | | | | 0 misses |
| xbias.xmab_r | 9.85 | 824 | 55 | 770 | ok |
| xbias.xmn_r | 9.85 | 696 | 71 | 626 | ok |
| xbias.xmsink_p | 9.50 | 407 | 71 | 337 | ok |
| xbias.xmp_r | 9.50 | 1292 | 156 | 1135 | ok |
| xbias.xmpc_r | 9.07 | 1245 | 99 | 1146 | ok |
| xbias.xmsink_pc | 9.07 | 175 | 71 | 104 | ok |
| xbias.xmsrc_nc | 9.25 | 512 | 156 | 356 | ok |
| xbias.xmnc_r | 9.25 | 803 | 66 | 737 | ok |
| xin.xmtail | 60.59 | 186 | 71 | 115 | ok |
| xin.xm1 | 30.29 | 1002 | 60 | 942 | ok |
| xin.xm2 | 30.30 | 1002 | 60 | 941 | ok |
| xin.xmf1 | 66.67 | 273 | 151 | 121 | ok |
| xin.xmf2 | 66.68 | 273 | 151 | 122 | ok |
| xout.xmc1 | 36.38 | 551 | 100 | 451 | ok |
| xout.xmc2 | 36.38 | 626 | 100 | 526 | ok |
| xout.xmmc1 | 36.38 | 490 | 66 | 423 | ok |
| xout.xmm1 | 36.38 | 276 | 111 | 165 | ok |
| xout.xmmc2 | 36.38 | 307 | 67 | 240 | ok |
| xout.xmm2 | 36.38 | 274 | 111 | 164 | ok |
| xout.xmab | 36.38 | 109 | 57 | 52 | ok |
| xout.xmps | 0.44 | 12 | 43 | -31 | comparator |
| xout.xmmin | 0.44 | 1688 | 64 | 1623 | comparator |
| xout.xminvp | 0.00 | 1700 | 33 | 1667 | comparator |
| xout.xminvn | 0.00 | 0 | 520 | -520 | comparator |
| xout.xmx | 0.00 | 109 | 34 | 75 | comparator |
| xout.xmp | 94.46 | 800 | 56 | 744 | ok |
| xout.xmn | 94.46 | 900 | 69 | 831 | ok |
| tail: xin.xmtail | 60.59 | design 60 uA | | +1 % | ok |
| folding sources: xin.xmf1 | 66.67 | design 70 uA | | -5 % | ok |
| folding sources: xin.xmf2 | 66.68 | design 70 uA | | -5 % | ok |
| summing branches: xout.xmc1 | 36.38 | design 40 uA | | -9 % | ok |
| summing branches: xout.xmc2 | 36.38 | design 40 uA | | -9 % | ok |
| bias branches: xbias.xmsink_p | 9.50 | design 10 uA | | -5 % | ok |
| bias branches: xbias.xmsink_pc | 9.07 | design 10 uA | | -9 % | ok |
| bias branches: xbias.xmsrc_nc | 9.25 | design 10 uA | | -7 % | ok |
| bias branches: xbias.xmn_r | 9.85 | design 10 uA | | -2 % | ok |
| output quiescent: xout.xmn | 94.46 | design 100 uA | | -6 % | ok |
| **ff_hot_low** | | | | | 2 misses |
| xbias.xmab_r | 9.87 | 686 | 87 | 599 | ok |
| xbias.xmn_r | 9.87 | 585 | 107 | 478 | ok |
| xbias.xmsink_p | 9.91 | 623 | 107 | 516 | ok |
| xbias.xmp_r | 9.91 | 1076 | 208 | 868 | ok |
| xbias.xmpc_r | 9.76 | 970 | 131 | 839 | ok |
| xbias.xmsink_pc | 9.76 | 470 | 107 | 362 | ok |
| xbias.xmsrc_nc | 9.77 | 665 | 208 | 456 | ok |
| xbias.xmnc_r | 9.77 | 685 | 106 | 578 | ok |
| xin.xmtail | 62.01 | 284 | 107 | 176 | ok |
| xin.xm1 | 31.19 | 950 | 95 | 855 | ok |
| xin.xm2 | 30.82 | 966 | 94 | 872 | ok |
| xin.xmf1 | 69.27 | 256 | 203 | 52 | ok |
| xin.xmf2 | 68.89 | 242 | 203 | 38 | MISS |
| xout.xmc1 | 38.08 | 679 | 131 | 548 | ok |
| xout.xmc2 | 38.07 | 112 | 140 | -28 | MISS |
| xout.xmmc1 | 38.08 | 416 | 106 | 309 | ok |
| xout.xmm1 | 38.08 | 255 | 175 | 80 | ok |
| xout.xmmc2 | 38.07 | 241 | 108 | 134 | ok |
| xout.xmm2 | 38.07 | 252 | 175 | 77 | ok |
| xout.xmab | 38.07 | 758 | 86 | 672 | ok |
| xout.xmps | 0.75 | 45 | 62 | -17 | comparator |
| xout.xmmin | 0.75 | 1655 | 114 | 1541 | comparator |
| xout.xminvp | 0.00 | 1700 | 54 | 1646 | comparator |
| xout.xminvn | 0.00 | 0 | 753 | -753 | comparator |
| xout.xmx | 0.00 | 758 | 55 | 703 | comparator |
| xout.xmp | 105.35 | 799 | 87 | 712 | ok |
| xout.xmn | 105.35 | 901 | 109 | 792 | ok |
| tail: xin.xmtail | 62.01 | design 60 uA | | +3 % | ok |
| folding sources: xin.xmf1 | 69.27 | design 70 uA | | -1 % | ok |
| folding sources: xin.xmf2 | 68.89 | design 70 uA | | -2 % | ok |
| summing branches: xout.xmc1 | 38.08 | design 40 uA | | -5 % | ok |
| summing branches: xout.xmc2 | 38.07 | design 40 uA | | -5 % | ok |
| bias branches: xbias.xmsink_p | 9.91 | design 10 uA | | -1 % | ok |
| bias branches: xbias.xmsink_pc | 9.76 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmsrc_nc | 9.77 | design 10 uA | | -2 % | ok |
| bias branches: xbias.xmn_r | 9.87 | design 10 uA | | -1 % | ok |
| output quiescent: xout.xmn | 105.35 | design 100 uA | | +5 % | ok |

misses: 2
