magic
tech sky130A
magscale 1 2
timestamp 1797550416
<< nwell >>
rect -38 333 1094 704
<< pwell >>
rect 0 0 1056 333
<< nmos >>
rect 91 64 121 148
rect 313 64 343 174
rect 399 64 429 174
rect 498 64 568 148
rect 618 64 688 148
rect 744 64 774 148
rect 942 72 972 202
<< pmos >>
rect 91 474 121 602
rect 313 402 343 602
rect 399 402 429 602
rect 498 518 568 602
rect 618 518 688 602
rect 744 518 774 602
rect 942 402 972 602
<< ndiff >>
rect 263 148 313 174
rect 34 106 91 148
rect 34 72 46 106
rect 80 72 91 106
rect 34 64 91 72
rect 121 106 313 148
rect 121 72 132 106
rect 166 72 200 106
rect 234 72 268 106
rect 302 72 313 106
rect 121 64 313 72
rect 343 122 399 174
rect 343 88 354 122
rect 388 88 399 122
rect 343 64 399 88
rect 429 148 483 174
rect 885 186 942 202
rect 885 152 897 186
rect 931 152 942 186
rect 429 122 498 148
rect 429 88 440 122
rect 474 88 498 122
rect 429 64 498 88
rect 568 64 618 148
rect 688 106 744 148
rect 688 72 699 106
rect 733 72 744 106
rect 688 64 744 72
rect 774 122 831 148
rect 774 88 785 122
rect 819 88 831 122
rect 774 64 831 88
rect 885 118 942 152
rect 885 84 897 118
rect 931 84 942 118
rect 885 72 942 84
rect 972 190 1029 202
rect 972 156 983 190
rect 1017 156 1029 190
rect 972 122 1029 156
rect 972 88 983 122
rect 1017 88 1029 122
rect 972 72 1029 88
<< pdiff >>
rect 34 594 91 602
rect 34 560 46 594
rect 80 560 91 594
rect 34 526 91 560
rect 34 492 46 526
rect 80 492 91 526
rect 34 474 91 492
rect 121 594 313 602
rect 121 560 132 594
rect 166 560 200 594
rect 234 560 268 594
rect 302 560 313 594
rect 121 474 313 560
rect 263 402 313 474
rect 343 578 399 602
rect 343 544 354 578
rect 388 544 399 578
rect 343 402 399 544
rect 429 578 498 602
rect 429 544 440 578
rect 474 544 498 578
rect 429 518 498 544
rect 568 518 618 602
rect 688 594 744 602
rect 688 560 699 594
rect 733 560 744 594
rect 688 518 744 560
rect 774 578 831 602
rect 774 544 785 578
rect 819 544 831 578
rect 774 518 831 544
rect 885 594 942 602
rect 885 560 897 594
rect 931 560 942 594
rect 885 526 942 560
rect 429 510 483 518
rect 429 476 440 510
rect 474 476 483 510
rect 429 402 483 476
rect 885 492 897 526
rect 931 492 942 526
rect 885 454 942 492
rect 885 420 897 454
rect 931 420 942 454
rect 885 402 942 420
rect 972 582 1029 602
rect 972 548 983 582
rect 1017 548 1029 582
rect 972 514 1029 548
rect 972 480 983 514
rect 1017 480 1029 514
rect 972 446 1029 480
rect 972 412 983 446
rect 1017 412 1029 446
rect 972 402 1029 412
<< ndiffc >>
rect 46 72 80 106
rect 132 72 166 106
rect 200 72 234 106
rect 268 72 302 106
rect 354 88 388 122
rect 897 152 931 186
rect 440 88 474 122
rect 699 72 733 106
rect 785 88 819 122
rect 897 84 931 118
rect 983 156 1017 190
rect 983 88 1017 122
<< pdiffc >>
rect 46 560 80 594
rect 46 492 80 526
rect 132 560 166 594
rect 200 560 234 594
rect 268 560 302 594
rect 354 544 388 578
rect 440 544 474 578
rect 699 560 733 594
rect 785 544 819 578
rect 897 560 931 594
rect 440 476 474 510
rect 897 492 931 526
rect 897 420 931 454
rect 983 548 1017 582
rect 983 480 1017 514
rect 983 412 1017 446
<< poly >>
rect 91 602 121 628
rect 313 602 343 628
rect 399 602 429 628
rect 498 602 568 628
rect 618 602 688 628
rect 744 602 774 628
rect 942 602 972 628
rect 91 262 121 474
rect 498 492 568 518
rect 538 450 568 492
rect 520 434 574 450
rect 313 370 343 402
rect 399 371 429 402
rect 520 400 530 434
rect 564 400 574 434
rect 520 384 574 400
rect 290 354 344 370
rect 290 320 300 354
rect 334 320 344 354
rect 290 304 344 320
rect 387 355 441 371
rect 387 321 397 355
rect 431 335 441 355
rect 431 321 548 335
rect 387 305 548 321
rect 89 246 143 262
rect 89 212 99 246
rect 133 212 143 246
rect 89 196 143 212
rect 91 148 121 196
rect 313 174 343 304
rect 387 246 441 262
rect 387 212 397 246
rect 431 212 441 246
rect 387 196 441 212
rect 399 174 429 196
rect 518 174 548 305
rect 618 314 688 518
rect 744 487 774 518
rect 618 280 636 314
rect 670 280 688 314
rect 498 148 568 174
rect 618 148 688 280
rect 732 471 786 487
rect 732 437 742 471
rect 776 437 786 471
rect 732 370 786 437
rect 942 370 972 402
rect 732 340 972 370
rect 732 222 786 340
rect 732 188 742 222
rect 776 188 786 222
rect 942 202 972 340
rect 732 172 786 188
rect 744 148 774 172
rect 91 38 121 64
rect 313 38 343 64
rect 399 38 429 64
rect 498 38 568 64
rect 618 38 688 64
rect 744 38 774 64
rect 942 38 972 72
<< polycont >>
rect 530 400 564 434
rect 300 320 334 354
rect 397 321 431 355
rect 99 212 133 246
rect 397 212 431 246
rect 636 280 670 314
rect 742 437 776 471
rect 742 188 776 222
<< locali >>
rect 0 683 1056 700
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
rect 929 649 991 683
rect 1025 649 1056 683
rect 0 632 1056 649
rect 132 594 302 632
rect 683 594 749 632
rect 897 594 931 632
rect 30 560 46 594
rect 80 560 96 594
rect 30 526 96 560
rect 166 560 200 594
rect 234 560 268 594
rect 440 578 474 594
rect 132 544 302 560
rect 336 544 354 578
rect 388 544 406 578
rect 683 560 699 594
rect 733 560 749 594
rect 785 578 845 594
rect 30 492 46 526
rect 80 492 96 526
rect 440 526 474 544
rect 819 544 845 578
rect 785 528 845 544
rect 440 510 745 526
rect 30 458 402 492
rect 474 492 745 510
rect 440 460 474 476
rect 711 487 745 492
rect 711 471 776 487
rect 30 106 65 458
rect 223 370 257 424
rect 223 354 334 370
rect 223 320 300 354
rect 368 355 402 458
rect 711 437 742 471
rect 508 400 530 434
rect 564 400 580 434
rect 742 421 776 437
rect 368 321 397 355
rect 431 321 447 355
rect 223 304 334 320
rect 99 246 133 262
rect 508 246 546 400
rect 811 314 845 528
rect 897 526 931 560
rect 897 454 931 492
rect 897 404 931 420
rect 983 582 1017 598
rect 983 514 1017 548
rect 983 446 1017 480
rect 620 280 636 314
rect 670 280 845 314
rect 133 212 397 246
rect 431 212 546 246
rect 742 222 776 238
rect 99 196 133 212
rect 711 188 742 222
rect 711 174 776 188
rect 440 172 776 174
rect 440 140 745 172
rect 440 122 474 140
rect 811 138 845 280
rect 983 350 1017 412
rect 983 242 1025 350
rect 132 106 302 122
rect 30 72 46 106
rect 80 72 96 106
rect 166 72 200 106
rect 234 72 268 106
rect 336 88 354 122
rect 388 88 406 122
rect 785 122 845 138
rect 440 72 474 88
rect 683 72 699 106
rect 733 72 749 106
rect 819 88 845 122
rect 785 72 845 88
rect 897 186 931 202
rect 897 118 931 152
rect 132 34 302 72
rect 683 34 749 72
rect 897 34 931 84
rect 983 190 1017 242
rect 983 122 1017 156
rect 983 72 1017 88
rect 0 17 1056 34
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
rect 929 -17 991 17
rect 1025 -17 1056 17
rect 0 -34 1056 -17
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
rect 991 649 1025 683
rect 354 544 388 578
rect 354 88 388 122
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
rect 991 -17 1025 17
<< metal1 >>
rect 0 683 1056 714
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
rect 929 649 991 683
rect 1025 649 1056 683
rect 0 618 1056 649
rect 342 578 400 584
rect 342 544 354 578
rect 388 544 400 578
rect 342 122 400 544
rect 342 88 354 122
rect 388 88 400 122
rect 342 82 400 88
rect 0 17 1056 48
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
rect 929 -17 991 17
rect 1025 -17 1056 17
rect 0 -48 1056 -17
<< labels >>
flabel locali 508 242 546 350 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel locali 223 304 257 424 0 FreeSans 160 0 0 0 D
port 2 nsew signal input
flabel metal1 0 -48 1056 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 0 1056 333 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 333 1056 704 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 618 1056 714 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 983 242 1025 350 0 FreeSans 160 0 0 0 Q
port 7 nsew signal output
flabel locali 30 200 65 240 0 FreeSans 160 0 0 0 clkb
flabel locali 336 88 352 122 0 FreeSans 160 0 0 0 db
flabel locali 440 140 474 174 0 FreeSans 160 0 0 0 X
flabel locali 811 200 845 240 0 FreeSans 160 0 0 0 y
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite vaskel_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1056 333
string MASKHINTS_PSDM 0 333 1056 704
<< end >>
