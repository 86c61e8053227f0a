magic
tech sky130A
magscale 1 2
timestamp 1797495822
<< checkpaint >>
rect -1298 -1308 4242 1852
<< nwell >>
rect -38 261 2982 582
<< pwell >>
rect 29 -17 63 17
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2944 561
rect 61 302 95 370
rect 305 322 339 388
rect 394 349 435 388
rect 1047 349 1105 388
rect 1691 349 1749 388
rect 2336 349 2394 388
rect 401 283 435 349
rect 937 216 971 284
rect 1581 216 1615 284
rect 2225 216 2259 284
rect 2869 216 2903 284
rect 581 101 615 169
rect 1225 101 1259 169
rect 1869 101 1903 169
rect 2513 101 2547 169
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
<< metal1 >>
rect 0 561 2944 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2944 561
rect 0 496 2944 527
rect 0 17 2944 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
rect 0 -48 2944 -17
<< labels >>
flabel metal1 s 0 -48 2944 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew
flabel metal1 s 0 496 2944 592 0 FreeSans 224 0 0 0 VPWR
port 3 nsew
flabel pwell s 29 -17 63 17 0 FreeSans 1600 0 0 0 VNB
port 4 nsew
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew
flabel locali s 61 302 95 370 0 FreeSans 272 0 0 0 CLK
port 6 nsew
flabel locali s 305 322 339 388 0 FreeSans 272 0 0 0 CIN
port 7 nsew
flabel locali s 394 349 435 388 0 FreeSans 272 0 0 0 P0
port 8 nsew
flabel locali s 581 101 615 169 0 FreeSans 272 0 0 0 G0
port 9 nsew
flabel locali s 1047 349 1105 388 0 FreeSans 272 0 0 0 P1
port 10 nsew
flabel locali s 1225 101 1259 169 0 FreeSans 272 0 0 0 G1
port 11 nsew
flabel locali s 1691 349 1749 388 0 FreeSans 272 0 0 0 P2
port 12 nsew
flabel locali s 1869 101 1903 169 0 FreeSans 272 0 0 0 G2
port 13 nsew
flabel locali s 2336 349 2394 388 0 FreeSans 272 0 0 0 P3
port 14 nsew
flabel locali s 2513 101 2547 169 0 FreeSans 272 0 0 0 G3
port 15 nsew
flabel locali s 937 216 971 284 0 FreeSans 272 0 0 0 C1
port 16 nsew
flabel locali s 1581 216 1615 284 0 FreeSans 272 0 0 0 C2
port 17 nsew
flabel locali s 2225 216 2259 284 0 FreeSans 272 0 0 0 C3
port 18 nsew
flabel locali s 2869 216 2903 284 0 FreeSans 272 0 0 0 C4
port 19 nsew
<< properties >>
string FIXED_BBOX 0 0 2944 544
string MASKHINTS_HVTP 0 250 2944 544
string MASKHINTS_NPC 55 149 2889 353
string MASKHINTS_NSDM 0 -38 2944 203
string MASKHINTS_PSDM 0 271 2944 582
string MASKHINTS_STDCELL 0 0 2944 544
<< end >>
