# utd_and2_cv_1: written by make mag (python -m utd.stick) from cells/utd_and2_cv_1/utd_and2_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 261
<< scnmos >>
rect 525 63 555 147
rect 615 63 645 147
rect 717 63 747 147
rect 817 63 847 147
<< scpmoshvt >>
rect 95 297 125 497
rect 181 297 211 497
rect 267 297 297 497
rect 353 297 383 497
rect 439 297 469 497
rect 525 297 555 497
rect 623 355 653 439
rect 709 355 909 439
<< ndiff >>
rect 472 63 525 88
rect 472 88 480 122
rect 472 122 525 147
rect 514 88 525 122
rect 555 63 615 88
rect 555 88 566 122
rect 555 122 615 147
rect 600 88 615 122
rect 645 63 717 88
rect 645 88 664 122
rect 645 122 717 147
rect 698 88 717 122
rect 747 63 817 88
rect 747 88 764 122
rect 747 122 817 147
rect 798 88 817 122
rect 847 63 906 88
rect 847 88 864 122
rect 847 122 906 147
rect 898 88 906 122
<< pdiff >>
rect 42 297 95 312
rect 42 312 50 346
rect 42 346 95 380
rect 42 380 50 414
rect 42 414 95 448
rect 42 448 50 482
rect 42 482 95 497
rect 84 312 95 346
rect 84 380 95 414
rect 84 448 95 482
rect 125 297 181 312
rect 125 312 136 346
rect 125 346 181 380
rect 125 380 136 414
rect 125 414 181 448
rect 125 448 136 482
rect 125 482 181 497
rect 170 312 181 346
rect 170 380 181 414
rect 170 448 181 482
rect 211 297 267 312
rect 211 312 222 346
rect 211 346 267 380
rect 211 380 222 414
rect 211 414 267 448
rect 211 448 222 482
rect 211 482 267 497
rect 256 312 267 346
rect 256 380 267 414
rect 256 448 267 482
rect 297 297 353 312
rect 297 312 308 346
rect 297 346 353 380
rect 297 380 308 414
rect 297 414 353 448
rect 297 448 308 482
rect 297 482 353 497
rect 342 312 353 346
rect 342 380 353 414
rect 342 448 353 482
rect 383 297 439 312
rect 383 312 394 346
rect 383 346 439 380
rect 383 380 394 414
rect 383 414 439 448
rect 383 448 394 482
rect 383 482 439 497
rect 428 312 439 346
rect 428 380 439 414
rect 428 448 439 482
rect 469 297 525 312
rect 469 312 480 346
rect 469 346 525 380
rect 469 380 480 414
rect 469 414 525 448
rect 469 448 480 482
rect 469 482 525 497
rect 514 312 525 346
rect 514 380 525 414
rect 514 448 525 482
rect 555 297 608 312
rect 555 312 566 346
rect 555 346 608 355
rect 555 355 623 380
rect 555 380 566 414
rect 555 414 623 439
rect 555 439 608 448
rect 555 448 566 482
rect 555 482 608 497
rect 600 312 608 346
rect 600 380 623 414
rect 600 448 608 482
rect 653 355 709 380
rect 653 380 664 414
rect 653 414 709 439
rect 698 380 709 414
rect 909 355 962 380
rect 909 380 920 414
rect 909 414 962 439
rect 954 380 962 414
<< ndiffc >>
rect 480 88 514 122
rect 566 88 600 122
rect 664 88 698 122
rect 764 88 798 122
rect 864 88 898 122
<< pdiffc >>
rect 50 312 84 346
rect 50 380 84 414
rect 50 448 84 482
rect 136 312 170 346
rect 136 380 170 414
rect 136 448 170 482
rect 222 312 256 346
rect 222 380 256 414
rect 222 448 256 482
rect 308 312 342 346
rect 308 380 342 414
rect 308 448 342 482
rect 394 312 428 346
rect 394 380 428 414
rect 394 448 428 482
rect 480 312 514 346
rect 480 380 514 414
rect 480 448 514 482
rect 566 312 600 346
rect 566 380 600 414
rect 566 448 600 482
rect 664 380 698 414
rect 920 380 954 414
<< poly >>
rect 83 170 137 186
rect 83 186 93 220
rect 83 220 137 236
rect 95 236 125 297
rect 95 497 125 523
rect 127 186 137 187
rect 127 187 555 217
rect 127 217 137 220
rect 181 217 211 297
rect 181 497 211 523
rect 267 217 297 297
rect 267 497 297 523
rect 353 217 383 297
rect 353 497 383 523
rect 439 217 469 297
rect 439 497 469 523
rect 525 37 555 63
rect 525 147 555 187
rect 525 217 555 297
rect 525 497 555 523
rect 597 175 663 185
rect 597 185 613 219
rect 597 219 663 229
rect 615 37 645 63
rect 615 147 645 175
rect 623 229 653 355
rect 623 439 653 465
rect 647 185 663 219
rect 705 169 759 185
rect 705 185 715 219
rect 705 219 759 235
rect 709 277 947 307
rect 709 307 909 355
rect 709 439 909 465
rect 717 37 747 63
rect 717 147 747 169
rect 749 185 759 219
rect 805 169 859 185
rect 805 185 815 219
rect 805 219 859 235
rect 817 37 847 63
rect 817 147 847 169
rect 849 185 859 219
rect 905 169 959 185
rect 905 185 915 219
rect 905 219 959 235
rect 917 235 947 277
rect 949 185 959 219
<< polycont >>
rect 93 186 127 220
rect 613 185 647 219
rect 715 185 749 219
rect 815 185 849 219
rect 915 185 949 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 50 296 84 312
rect 50 346 84 380
rect 50 414 84 448
rect 50 482 84 527
rect 63 -17 121 17
rect 63 527 121 561
rect 77 186 93 220
rect 120 312 136 346
rect 120 346 186 380
rect 120 380 136 414
rect 120 414 186 448
rect 120 448 136 482
rect 127 186 143 220
rect 155 -17 213 17
rect 155 527 213 561
rect 170 312 186 346
rect 170 380 186 414
rect 170 448 186 482
rect 222 296 256 312
rect 222 346 256 380
rect 222 414 256 448
rect 222 482 256 527
rect 247 -17 305 17
rect 247 527 305 561
rect 292 312 308 346
rect 292 346 358 380
rect 292 380 308 414
rect 292 414 358 448
rect 292 448 308 482
rect 339 -17 397 17
rect 339 527 397 561
rect 342 312 358 346
rect 342 380 358 414
rect 342 448 358 482
rect 394 296 428 312
rect 394 346 428 380
rect 394 414 428 448
rect 394 482 428 527
rect 431 -17 489 17
rect 431 527 489 561
rect 464 88 480 122
rect 464 312 480 346
rect 464 346 530 380
rect 464 380 480 414
rect 464 414 530 448
rect 464 448 480 482
rect 480 122 514 312
rect 514 88 530 122
rect 514 312 530 346
rect 514 380 530 414
rect 514 448 530 482
rect 523 -17 581 17
rect 523 527 581 561
rect 566 17 600 88
rect 566 122 600 138
rect 566 296 600 312
rect 566 346 600 380
rect 566 414 600 448
rect 566 482 600 527
rect 597 185 613 219
rect 615 -17 673 17
rect 615 527 673 561
rect 647 185 663 219
rect 648 88 664 122
rect 648 380 664 414
rect 664 309 698 380
rect 698 88 714 122
rect 698 380 714 414
rect 699 185 715 219
rect 707 -17 765 17
rect 707 527 765 561
rect 748 88 764 122
rect 749 185 765 219
rect 798 88 814 122
rect 799 -17 857 17
rect 799 185 815 219
rect 799 527 857 561
rect 848 88 864 122
rect 849 185 865 219
rect 891 -17 949 17
rect 891 527 949 561
rect 898 88 914 122
rect 899 185 915 219
rect 920 364 954 380
rect 920 414 954 527
rect 949 185 965 219
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 93 186 127 220
rect 121 -17 155 17
rect 121 527 155 561
rect 136 380 170 414
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 308 380 342 414
rect 397 -17 431 17
rect 397 527 431 561
rect 480 380 514 414
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 664 275 698 309
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 864 88 898 122
rect 915 185 949 219
rect 949 -17 983 17
rect 949 527 983 561
<< metal1 >>
rect 0 -48 1012 -17
rect 0 -17 29 17
rect 0 17 1012 48
rect 0 496 1012 527
rect 0 527 29 561
rect 0 561 1012 592
rect 63 -17 121 17
rect 63 527 121 561
rect 81 174 139 186
rect 81 186 93 220
rect 81 220 139 232
rect 96 232 124 278
rect 96 278 664 306
rect 124 368 182 380
rect 124 380 136 414
rect 124 414 182 426
rect 127 186 139 220
rect 155 -17 213 17
rect 155 527 213 561
rect 170 380 182 383
rect 170 383 308 411
rect 170 411 182 414
rect 247 -17 305 17
rect 247 527 305 561
rect 296 368 354 380
rect 296 380 308 383
rect 296 411 308 414
rect 296 414 354 426
rect 339 -17 397 17
rect 339 527 397 561
rect 342 380 354 383
rect 342 383 480 411
rect 342 411 354 414
rect 431 -17 489 17
rect 431 527 489 561
rect 468 368 526 380
rect 468 380 480 383
rect 468 411 480 414
rect 468 414 526 426
rect 514 380 526 383
rect 514 383 946 411
rect 514 411 526 414
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 652 263 710 275
rect 652 275 664 278
rect 652 306 664 309
rect 652 309 710 321
rect 698 275 710 278
rect 698 278 796 306
rect 698 306 710 309
rect 707 -17 765 17
rect 707 527 765 561
rect 768 91 864 119
rect 768 119 796 278
rect 799 -17 857 17
rect 799 527 857 561
rect 852 76 910 88
rect 852 88 864 91
rect 852 119 864 122
rect 852 122 910 134
rect 891 -17 949 17
rect 891 527 949 561
rect 898 88 910 122
rect 903 173 961 185
rect 903 185 915 219
rect 903 219 961 231
rect 918 231 946 383
rect 949 185 961 219
rect 983 -17 1012 17
rect 983 527 1012 561
<< labels >>
flabel locali s 480 185 514 219 0 FreeSans 200 0 0 0 Z
port 4 nsew signal output
flabel locali s 613 185 647 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 715 185 749 219 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 815 185 849 219 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1012 48 1 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_HVTP 0 250 1012 544
string MASKHINTS_NPC 0 195 1012 291
<< end >>
