magic
tech sky130A
magscale 1 2
timestamp 1797495820
<< checkpaint >>
rect -1298 -1308 2218 1852
<< nwell >>
rect -38 261 958 582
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
rect 891 527 920 561
rect 51 388 85 456
rect 216 388 250 456
rect 452 356 486 424
rect 606 268 640 284
rect 578 234 640 268
rect 606 218 640 234
rect 853 216 887 284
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
rect 891 -17 920 17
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel metal1 s 0 -48 920 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew
flabel metal1 s 0 496 920 592 0 FreeSans 224 0 0 0 VPWR
port 3 nsew
flabel pwell s 29 -17 63 17 0 FreeSans 1600 0 0 0 VNB
port 4 nsew
flabel nwell s 29 527 63 561 0 FreeSans 1344 0 0 0 VPB
port 5 nsew
flabel locali s 578 234 640 268 0 FreeSans 272 0 0 0 CLK
port 6 nsew
flabel locali s 452 356 486 424 0 FreeSans 272 0 0 0 A
port 7 nsew
flabel locali s 51 388 85 456 0 FreeSans 272 0 0 0 B
port 8 nsew
flabel locali s 216 388 250 456 0 FreeSans 272 0 0 0 CIN
port 9 nsew
flabel locali s 853 216 887 284 0 FreeSans 272 0 0 0 X
port 10 nsew
<< properties >>
string FIXED_BBOX 0 0 920 544
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NPC 55 149 865 353
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_STDCELL 0 0 920 544
<< end >>
