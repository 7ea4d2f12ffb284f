# utd_dbuf_tw_1: written by make mag (python -m utd.stick) from cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 261
<< scnmos >>
rect 85 53 115 158
rect 371 63 401 147
rect 587 63 617 147
rect 713 53 743 158
<< scpmoshvt >>
rect 85 355 115 439
rect 171 355 371 439
rect 457 297 487 497
rect 543 297 573 497
rect 629 297 659 497
<< ndiff >>
rect 32 53 85 88
rect 32 88 40 122
rect 32 122 85 158
rect 74 88 85 122
rect 115 53 168 88
rect 115 88 126 122
rect 115 122 168 158
rect 160 88 168 122
rect 317 63 371 88
rect 317 88 325 122
rect 317 122 371 147
rect 359 88 371 122
rect 401 63 454 88
rect 401 88 412 122
rect 401 122 454 147
rect 446 88 454 122
rect 534 63 587 88
rect 534 88 542 122
rect 534 122 587 147
rect 576 88 587 122
rect 617 63 713 88
rect 617 88 642 122
rect 617 122 713 147
rect 634 53 713 63
rect 634 147 713 158
rect 676 88 713 122
rect 743 53 796 88
rect 743 88 754 122
rect 743 122 796 158
rect 788 88 796 122
<< pdiff >>
rect 32 355 85 380
rect 32 380 40 414
rect 32 414 85 439
rect 74 380 85 414
rect 115 355 171 380
rect 115 380 126 414
rect 115 414 171 439
rect 160 380 171 414
rect 371 355 457 380
rect 371 380 412 414
rect 371 414 457 439
rect 386 297 457 312
rect 386 312 412 346
rect 386 346 457 355
rect 386 439 457 448
rect 386 448 412 482
rect 386 482 457 497
rect 446 312 457 346
rect 446 380 457 414
rect 446 448 457 482
rect 487 297 543 312
rect 487 312 498 346
rect 487 346 543 380
rect 487 380 498 414
rect 487 414 543 448
rect 487 448 498 482
rect 487 482 543 497
rect 532 312 543 346
rect 532 380 543 414
rect 532 448 543 482
rect 573 297 629 312
rect 573 312 584 346
rect 573 346 629 380
rect 573 380 584 414
rect 573 414 629 448
rect 573 448 584 482
rect 573 482 629 497
rect 618 312 629 346
rect 618 380 629 414
rect 618 448 629 482
rect 659 297 712 312
rect 659 312 670 346
rect 659 346 712 380
rect 659 380 670 414
rect 659 414 712 448
rect 659 448 670 482
rect 659 482 712 497
rect 704 312 712 346
rect 704 380 712 414
rect 704 448 712 482
<< ndiffc >>
rect 40 88 74 122
rect 126 88 160 122
rect 325 88 359 122
rect 412 88 446 122
rect 542 88 576 122
rect 642 88 676 122
rect 754 88 788 122
<< pdiffc >>
rect 40 380 74 414
rect 126 380 160 414
rect 412 312 446 346
rect 412 380 446 414
rect 412 448 446 482
rect 498 312 532 346
rect 498 380 532 414
rect 498 448 532 482
rect 584 312 618 346
rect 584 380 618 414
rect 584 448 618 482
rect 670 312 704 346
rect 670 380 704 414
rect 670 448 704 482
<< poly >>
rect 73 181 127 197
rect 73 197 83 231
rect 73 231 127 247
rect 85 27 115 53
rect 85 158 115 181
rect 85 247 115 355
rect 85 439 115 465
rect 117 197 127 231
rect 171 285 371 355
rect 171 439 371 465
rect 244 181 298 197
rect 244 197 254 231
rect 244 231 298 285
rect 288 197 298 231
rect 371 37 401 63
rect 371 147 401 198
rect 371 198 455 228
rect 445 181 499 197
rect 445 197 455 198
rect 445 228 455 231
rect 445 231 499 247
rect 457 247 487 297
rect 457 497 487 523
rect 489 197 499 198
rect 489 198 659 228
rect 489 228 499 231
rect 543 228 573 297
rect 543 497 573 523
rect 587 37 617 63
rect 587 147 617 198
rect 629 228 659 297
rect 629 497 659 523
rect 701 180 755 196
rect 701 196 711 230
rect 701 230 755 246
rect 713 27 743 53
rect 713 158 743 180
rect 745 196 755 230
<< polycont >>
rect 83 197 117 231
rect 254 197 288 231
rect 455 197 489 231
rect 711 196 745 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 40 17 74 88
rect 40 122 74 138
rect 40 197 83 231
rect 40 364 74 380
rect 40 414 74 527
rect 63 -17 121 17
rect 63 527 121 561
rect 110 88 126 122
rect 110 380 126 414
rect 117 197 133 231
rect 126 283 325 317
rect 126 317 160 380
rect 155 -17 213 17
rect 155 527 213 561
rect 160 88 176 122
rect 160 380 176 414
rect 238 197 254 231
rect 247 -17 305 17
rect 247 527 305 561
rect 254 196 359 197
rect 288 197 359 230
rect 288 230 304 231
rect 309 88 325 122
rect 325 122 359 196
rect 339 -17 397 17
rect 339 527 397 561
rect 359 88 375 122
rect 412 17 446 88
rect 412 122 446 138
rect 412 296 446 312
rect 412 346 446 380
rect 412 414 446 448
rect 412 482 446 527
rect 431 -17 489 17
rect 431 527 489 561
rect 439 197 455 231
rect 482 312 498 346
rect 482 346 548 380
rect 482 380 498 414
rect 482 414 548 448
rect 482 448 498 482
rect 489 197 505 231
rect 523 -17 581 17
rect 523 527 581 561
rect 526 88 542 122
rect 532 312 548 346
rect 532 380 548 414
rect 532 448 548 482
rect 542 122 576 196
rect 542 196 711 230
rect 576 88 592 122
rect 584 296 618 312
rect 584 346 618 380
rect 584 414 618 448
rect 584 482 618 527
rect 615 -17 673 17
rect 615 527 673 561
rect 626 88 642 122
rect 654 312 670 346
rect 654 346 720 380
rect 654 380 670 414
rect 654 414 720 448
rect 654 448 670 482
rect 676 88 692 122
rect 704 312 720 346
rect 704 380 720 414
rect 704 448 720 482
rect 707 -17 765 17
rect 707 527 765 561
rect 738 88 754 122
rect 745 196 761 230
rect 788 88 804 122
rect 799 -17 828 17
rect 799 527 828 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 126 88 160 122
rect 213 -17 247 17
rect 213 527 247 561
rect 254 197 288 231
rect 305 -17 339 17
rect 305 527 339 561
rect 325 283 359 317
rect 397 -17 431 17
rect 397 527 431 561
rect 455 197 489 231
rect 489 -17 523 17
rect 489 527 523 561
rect 498 380 532 414
rect 581 -17 615 17
rect 581 527 615 561
rect 642 88 676 122
rect 670 380 704 414
rect 673 -17 707 17
rect 673 527 707 561
rect 754 88 788 122
rect 765 -17 799 17
rect 765 527 799 561
<< metal1 >>
rect 0 -48 828 -17
rect 0 -17 29 17
rect 0 17 828 48
rect 0 496 828 527
rect 0 527 29 561
rect 0 561 828 592
rect 63 -17 121 17
rect 63 527 121 561
rect 114 76 172 88
rect 114 88 126 122
rect 114 122 172 134
rect 155 -17 213 17
rect 155 527 213 561
rect 160 88 172 91
rect 160 91 642 119
rect 160 119 172 122
rect 242 185 300 197
rect 242 197 254 231
rect 242 231 300 243
rect 247 -17 305 17
rect 247 527 305 561
rect 257 243 285 383
rect 257 383 498 411
rect 288 197 300 231
rect 313 271 371 283
rect 313 283 325 317
rect 313 317 371 329
rect 339 -17 397 17
rect 339 527 397 561
rect 359 283 371 286
rect 359 286 798 314
rect 359 314 371 317
rect 431 -17 489 17
rect 431 527 489 561
rect 443 185 501 197
rect 443 197 455 231
rect 443 231 501 243
rect 458 243 486 286
rect 486 368 544 380
rect 486 380 498 383
rect 486 411 498 414
rect 486 414 544 426
rect 489 197 501 231
rect 523 -17 581 17
rect 523 527 581 561
rect 532 380 544 383
rect 532 383 670 411
rect 532 411 544 414
rect 615 -17 673 17
rect 615 527 673 561
rect 630 76 688 88
rect 630 88 642 91
rect 630 119 642 122
rect 630 122 688 134
rect 658 368 716 380
rect 658 380 670 383
rect 658 411 670 414
rect 658 414 716 426
rect 676 88 688 122
rect 704 380 716 383
rect 704 383 742 411
rect 704 411 716 414
rect 707 -17 765 17
rect 707 527 765 561
rect 742 76 800 88
rect 742 88 754 122
rect 742 122 800 134
rect 770 134 798 286
rect 770 314 798 411
rect 788 88 800 122
rect 799 -17 828 17
rect 799 527 828 561
<< labels >>
flabel locali s 83 197 117 231 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 325 196 359 230 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
flabel locali s 711 196 745 230 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 828 48 1 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 496 828 592 1 VPWR
port 4 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NPC 0 195 828 291
<< end >>
