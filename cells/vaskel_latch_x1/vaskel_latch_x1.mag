magic
tech sky130A
magscale 1 2
timestamp 1797549795
<< nwell >>
rect -38 333 998 704
<< pwell >>
rect 0 0 960 333
<< nmos >>
rect 91 64 121 148
rect 186 64 216 174
rect 272 64 302 174
rect 367 64 437 148
rect 487 64 557 148
rect 613 64 643 148
rect 811 72 841 202
<< pmos >>
rect 91 474 121 602
rect 186 402 216 602
rect 272 402 302 602
rect 367 518 437 602
rect 487 518 557 602
rect 613 518 643 602
rect 811 402 841 602
<< ndiff >>
rect 136 148 186 174
rect 34 106 91 148
rect 34 72 46 106
rect 80 72 91 106
rect 34 64 91 72
rect 121 106 186 148
rect 121 72 132 106
rect 166 72 186 106
rect 121 64 186 72
rect 216 122 272 174
rect 216 88 227 122
rect 261 88 272 122
rect 216 64 272 88
rect 302 148 352 174
rect 754 186 811 202
rect 754 152 766 186
rect 800 152 811 186
rect 302 122 367 148
rect 302 88 313 122
rect 347 88 367 122
rect 302 64 367 88
rect 437 64 487 148
rect 557 106 613 148
rect 557 72 568 106
rect 602 72 613 106
rect 557 64 613 72
rect 643 122 700 148
rect 643 88 654 122
rect 688 88 700 122
rect 643 64 700 88
rect 754 118 811 152
rect 754 84 766 118
rect 800 84 811 118
rect 754 72 811 84
rect 841 190 898 202
rect 841 156 852 190
rect 886 156 898 190
rect 841 122 898 156
rect 841 88 852 122
rect 886 88 898 122
rect 841 72 898 88
<< pdiff >>
rect 34 594 91 602
rect 34 560 46 594
rect 80 560 91 594
rect 34 526 91 560
rect 34 492 46 526
rect 80 492 91 526
rect 34 474 91 492
rect 121 594 186 602
rect 121 560 132 594
rect 166 560 186 594
rect 121 474 186 560
rect 136 402 186 474
rect 216 578 272 602
rect 216 544 227 578
rect 261 544 272 578
rect 216 402 272 544
rect 302 578 367 602
rect 302 544 313 578
rect 347 544 367 578
rect 302 518 367 544
rect 437 518 487 602
rect 557 594 613 602
rect 557 560 568 594
rect 602 560 613 594
rect 557 518 613 560
rect 643 578 700 602
rect 643 544 654 578
rect 688 544 700 578
rect 643 518 700 544
rect 754 594 811 602
rect 754 560 766 594
rect 800 560 811 594
rect 754 526 811 560
rect 302 402 352 518
rect 754 492 766 526
rect 800 492 811 526
rect 754 454 811 492
rect 754 420 766 454
rect 800 420 811 454
rect 754 402 811 420
rect 841 582 898 602
rect 841 548 852 582
rect 886 548 898 582
rect 841 514 898 548
rect 841 480 852 514
rect 886 480 898 514
rect 841 446 898 480
rect 841 412 852 446
rect 886 412 898 446
rect 841 402 898 412
<< ndiffc >>
rect 46 72 80 106
rect 132 72 166 106
rect 227 88 261 122
rect 766 152 800 186
rect 313 88 347 122
rect 568 72 602 106
rect 654 88 688 122
rect 766 84 800 118
rect 852 156 886 190
rect 852 88 886 122
<< pdiffc >>
rect 46 560 80 594
rect 46 492 80 526
rect 132 560 166 594
rect 227 544 261 578
rect 313 544 347 578
rect 568 560 602 594
rect 654 544 688 578
rect 766 560 800 594
rect 766 492 800 526
rect 766 420 800 454
rect 852 548 886 582
rect 852 480 886 514
rect 852 412 886 446
<< poly >>
rect 91 602 121 628
rect 186 602 216 628
rect 272 602 302 628
rect 367 602 437 628
rect 487 602 557 628
rect 613 602 643 628
rect 811 602 841 628
rect 91 262 121 474
rect 367 492 437 518
rect 407 450 437 492
rect 389 434 443 450
rect 186 370 216 402
rect 272 371 302 402
rect 389 400 399 434
rect 433 400 443 434
rect 389 384 443 400
rect 163 354 217 370
rect 163 320 173 354
rect 207 320 217 354
rect 163 304 217 320
rect 260 355 314 371
rect 260 321 270 355
rect 304 335 314 355
rect 304 321 417 335
rect 260 305 417 321
rect 89 246 143 262
rect 89 212 99 246
rect 133 212 143 246
rect 89 196 143 212
rect 91 148 121 196
rect 186 174 216 304
rect 260 246 314 262
rect 260 212 270 246
rect 304 212 314 246
rect 260 196 314 212
rect 272 174 302 196
rect 387 174 417 305
rect 487 314 557 518
rect 613 487 643 518
rect 487 280 505 314
rect 539 280 557 314
rect 367 148 437 174
rect 487 148 557 280
rect 601 471 655 487
rect 601 437 611 471
rect 645 437 655 471
rect 601 370 655 437
rect 811 370 841 402
rect 601 340 841 370
rect 601 222 655 340
rect 601 188 611 222
rect 645 188 655 222
rect 811 202 841 340
rect 601 172 655 188
rect 613 148 643 172
rect 91 38 121 64
rect 186 38 216 64
rect 272 38 302 64
rect 367 38 437 64
rect 487 38 557 64
rect 613 38 643 64
rect 811 38 841 72
<< polycont >>
rect 399 400 433 434
rect 173 320 207 354
rect 270 321 304 355
rect 99 212 133 246
rect 270 212 304 246
rect 505 280 539 314
rect 611 437 645 471
rect 611 188 645 222
<< locali >>
rect 0 683 960 700
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 960 683
rect 0 632 960 649
rect 132 594 166 632
rect 552 594 618 632
rect 766 594 800 632
rect 30 560 46 594
rect 80 560 96 594
rect 30 526 96 560
rect 313 578 356 594
rect 132 544 166 560
rect 209 544 227 578
rect 261 544 279 578
rect 347 544 356 578
rect 552 560 568 594
rect 602 560 618 594
rect 654 578 714 594
rect 313 528 356 544
rect 688 544 714 578
rect 654 528 714 544
rect 30 492 46 526
rect 80 492 96 526
rect 322 526 356 528
rect 322 492 614 526
rect 30 458 288 492
rect 30 106 65 458
rect 127 370 161 424
rect 127 354 207 370
rect 127 320 173 354
rect 254 355 288 458
rect 580 487 614 492
rect 580 471 645 487
rect 580 437 611 471
rect 354 400 399 434
rect 433 400 449 434
rect 611 421 645 437
rect 254 321 270 355
rect 304 321 320 355
rect 354 350 388 400
rect 127 304 207 320
rect 99 246 133 262
rect 354 246 449 350
rect 680 314 714 528
rect 766 526 800 560
rect 766 454 800 492
rect 766 404 800 420
rect 852 582 886 598
rect 852 514 886 548
rect 852 446 886 480
rect 489 280 505 314
rect 539 280 714 314
rect 133 212 270 246
rect 304 242 449 246
rect 304 212 388 242
rect 611 222 645 238
rect 99 196 133 212
rect 580 188 611 222
rect 580 174 645 188
rect 313 172 645 174
rect 313 140 614 172
rect 313 122 347 140
rect 680 138 714 280
rect 852 350 886 412
rect 852 242 929 350
rect 132 106 166 122
rect 30 72 46 106
rect 80 72 96 106
rect 209 88 227 122
rect 261 88 279 122
rect 654 122 714 138
rect 313 72 347 88
rect 552 72 568 106
rect 602 72 618 106
rect 688 88 714 122
rect 654 72 714 88
rect 766 186 800 202
rect 766 118 800 152
rect 132 34 166 72
rect 552 34 618 72
rect 766 34 800 84
rect 852 190 886 242
rect 852 122 886 156
rect 852 72 886 88
rect 0 17 960 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 0 -34 960 -17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 227 544 261 578
rect 227 88 261 122
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
<< metal1 >>
rect 0 683 960 714
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 960 683
rect 0 618 960 649
rect 215 578 273 584
rect 215 544 227 578
rect 261 544 273 578
rect 215 122 273 544
rect 215 88 227 122
rect 261 88 273 122
rect 215 82 273 88
rect 0 17 960 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 0 -48 960 -17
<< labels >>
flabel locali 354 242 449 350 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel locali 127 304 161 424 0 FreeSans 160 0 0 0 D
port 2 nsew signal input
flabel metal1 0 -48 960 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 0 960 333 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 333 960 704 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 618 960 714 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 852 242 929 350 0 FreeSans 160 0 0 0 Q
port 7 nsew signal output
flabel locali 30 200 65 240 0 FreeSans 160 0 0 0 clkb
flabel locali 209 88 225 122 0 FreeSans 160 0 0 0 db
flabel locali 313 140 347 174 0 FreeSans 160 0 0 0 X
flabel locali 680 200 714 240 0 FreeSans 160 0 0 0 y
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite vaskel_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 960 333
string MASKHINTS_PSDM 0 333 960 704
<< end >>
