# utd_ao21_cv_1: written by make mag (python -m utd.stick) from cells/utd_ao21_cv_1/utd_ao21_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 261
<< scnmos >>
rect 88 63 118 147
rect 602 63 632 147
rect 700 63 730 147
rect 800 63 830 147
rect 900 63 930 147
<< scpmoshvt >>
rect 172 297 202 497
rect 258 297 288 497
rect 344 297 374 497
rect 430 297 460 497
rect 516 297 546 497
rect 602 297 632 497
rect 700 355 730 439
rect 815 355 1015 439
<< ndiff >>
rect 35 63 88 88
rect 35 88 43 122
rect 35 122 88 147
rect 77 88 88 122
rect 118 63 185 88
rect 118 88 143 122
rect 118 122 185 147
rect 177 88 185 122
rect 549 63 602 88
rect 549 88 557 122
rect 549 122 602 147
rect 591 88 602 122
rect 632 63 700 88
rect 632 88 643 122
rect 632 122 700 147
rect 677 88 700 122
rect 730 63 800 88
rect 730 88 741 122
rect 730 122 800 147
rect 775 88 800 122
rect 830 63 900 88
rect 830 88 841 122
rect 830 122 900 147
rect 875 88 900 122
rect 930 63 983 88
rect 930 88 941 122
rect 930 122 983 147
rect 975 88 983 122
<< pdiff >>
rect 79 297 172 312
rect 79 312 87 346
rect 79 346 172 380
rect 79 380 87 414
rect 79 414 172 448
rect 79 448 87 482
rect 79 482 172 497
rect 121 312 172 346
rect 121 380 172 414
rect 121 448 172 482
rect 202 297 258 312
rect 202 312 213 346
rect 202 346 258 380
rect 202 380 213 414
rect 202 414 258 448
rect 202 448 213 482
rect 202 482 258 497
rect 247 312 258 346
rect 247 380 258 414
rect 247 448 258 482
rect 288 297 344 312
rect 288 312 299 346
rect 288 346 344 380
rect 288 380 299 414
rect 288 414 344 448
rect 288 448 299 482
rect 288 482 344 497
rect 333 312 344 346
rect 333 380 344 414
rect 333 448 344 482
rect 374 297 430 312
rect 374 312 385 346
rect 374 346 430 380
rect 374 380 385 414
rect 374 414 430 448
rect 374 448 385 482
rect 374 482 430 497
rect 419 312 430 346
rect 419 380 430 414
rect 419 448 430 482
rect 460 297 516 312
rect 460 312 471 346
rect 460 346 516 380
rect 460 380 471 414
rect 460 414 516 448
rect 460 448 471 482
rect 460 482 516 497
rect 505 312 516 346
rect 505 380 516 414
rect 505 448 516 482
rect 546 297 602 312
rect 546 312 557 346
rect 546 346 602 380
rect 546 380 557 414
rect 546 414 602 448
rect 546 448 557 482
rect 546 482 602 497
rect 591 312 602 346
rect 591 380 602 414
rect 591 448 602 482
rect 632 297 685 312
rect 632 312 643 346
rect 632 346 685 355
rect 632 355 700 380
rect 632 380 643 414
rect 632 414 700 439
rect 632 439 685 448
rect 632 448 643 482
rect 632 482 685 497
rect 677 312 685 346
rect 677 380 700 414
rect 677 448 685 482
rect 730 355 815 380
rect 730 380 741 414
rect 730 414 815 439
rect 775 380 815 414
rect 1015 355 1068 380
rect 1015 380 1026 414
rect 1015 414 1068 439
rect 1060 380 1068 414
<< ndiffc >>
rect 43 88 77 122
rect 143 88 177 122
rect 557 88 591 122
rect 643 88 677 122
rect 741 88 775 122
rect 841 88 875 122
rect 941 88 975 122
<< pdiffc >>
rect 87 312 121 346
rect 87 380 121 414
rect 87 448 121 482
rect 213 312 247 346
rect 213 380 247 414
rect 213 448 247 482
rect 299 312 333 346
rect 299 380 333 414
rect 299 448 333 482
rect 385 312 419 346
rect 385 380 419 414
rect 385 448 419 482
rect 471 312 505 346
rect 471 380 505 414
rect 471 448 505 482
rect 557 312 591 346
rect 557 380 591 414
rect 557 448 591 482
rect 643 312 677 346
rect 643 380 677 414
rect 643 448 677 482
rect 741 380 775 414
rect 1026 380 1060 414
<< poly >>
rect 76 169 130 185
rect 76 185 86 219
rect 76 219 130 235
rect 88 37 118 63
rect 88 147 118 169
rect 120 185 130 219
rect 172 187 256 217
rect 172 217 202 297
rect 172 497 202 523
rect 246 170 300 186
rect 246 186 256 187
rect 246 217 256 220
rect 246 220 300 236
rect 258 236 288 297
rect 258 497 288 523
rect 290 186 300 187
rect 290 187 632 217
rect 290 217 300 220
rect 344 217 374 297
rect 344 497 374 523
rect 430 217 460 297
rect 430 497 460 523
rect 516 217 546 297
rect 516 497 546 523
rect 602 37 632 63
rect 602 147 632 187
rect 602 217 632 297
rect 602 497 632 523
rect 688 169 742 185
rect 688 185 698 219
rect 688 219 742 235
rect 700 37 730 63
rect 700 147 730 169
rect 700 235 730 355
rect 700 439 730 465
rect 732 185 742 219
rect 788 169 842 185
rect 788 185 798 219
rect 788 219 842 235
rect 800 37 830 63
rect 800 147 830 169
rect 815 277 1044 307
rect 815 307 1015 355
rect 815 439 1015 465
rect 832 185 842 219
rect 888 169 942 185
rect 888 185 898 219
rect 888 219 942 235
rect 900 37 930 63
rect 900 147 930 169
rect 932 185 942 219
rect 1002 169 1056 185
rect 1002 185 1012 219
rect 1002 219 1056 235
rect 1014 235 1044 277
rect 1046 185 1056 219
<< polycont >>
rect 86 185 120 219
rect 256 186 290 220
rect 698 185 732 219
rect 798 185 832 219
rect 898 185 932 219
rect 1012 185 1046 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 27 88 43 122
rect 63 -17 121 17
rect 63 527 121 561
rect 70 185 86 219
rect 77 88 93 122
rect 87 296 121 312
rect 87 346 121 380
rect 87 414 121 448
rect 87 482 121 527
rect 120 185 136 219
rect 127 88 143 122
rect 155 -17 213 17
rect 155 527 213 561
rect 177 88 193 122
rect 197 312 213 346
rect 197 346 263 380
rect 197 380 213 414
rect 197 414 263 448
rect 197 448 213 482
rect 240 186 256 220
rect 247 -17 305 17
rect 247 312 263 346
rect 247 380 263 414
rect 247 448 263 482
rect 247 527 305 561
rect 290 186 306 220
rect 299 296 333 312
rect 299 346 333 380
rect 299 414 333 448
rect 299 482 333 527
rect 339 -17 397 17
rect 339 527 397 561
rect 369 312 385 346
rect 369 346 435 380
rect 369 380 385 414
rect 369 414 435 448
rect 369 448 385 482
rect 419 312 435 346
rect 419 380 435 414
rect 419 448 435 482
rect 431 -17 489 17
rect 431 527 489 561
rect 471 296 505 312
rect 471 346 505 380
rect 471 414 505 448
rect 471 482 505 527
rect 523 -17 581 17
rect 523 527 581 561
rect 541 88 557 122
rect 541 312 557 346
rect 541 346 607 380
rect 541 380 557 414
rect 541 414 607 448
rect 541 448 557 482
rect 557 122 591 312
rect 591 88 607 122
rect 591 312 607 346
rect 591 380 607 414
rect 591 448 607 482
rect 615 -17 673 17
rect 615 527 673 561
rect 643 17 677 88
rect 643 122 677 138
rect 643 296 677 312
rect 643 346 677 380
rect 643 414 677 448
rect 643 482 677 527
rect 682 185 698 219
rect 707 -17 765 17
rect 707 527 765 561
rect 725 88 741 122
rect 725 380 741 414
rect 732 185 748 219
rect 741 309 775 380
rect 775 88 791 122
rect 775 380 791 414
rect 782 185 798 219
rect 799 -17 857 17
rect 799 527 857 561
rect 825 88 841 122
rect 832 185 848 219
rect 875 88 891 122
rect 882 185 898 219
rect 891 -17 949 17
rect 891 527 949 561
rect 925 88 941 122
rect 932 185 948 219
rect 975 88 991 122
rect 983 -17 1041 17
rect 983 527 1041 561
rect 996 185 1012 219
rect 1026 364 1060 380
rect 1026 414 1060 527
rect 1046 185 1062 219
rect 1075 -17 1104 17
rect 1075 527 1104 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 43 88 77 122
rect 121 -17 155 17
rect 121 527 155 561
rect 143 88 177 122
rect 213 -17 247 17
rect 213 380 247 414
rect 213 527 247 561
rect 256 186 290 220
rect 305 -17 339 17
rect 305 527 339 561
rect 385 380 419 414
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 557 380 591 414
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 741 88 775 122
rect 741 275 775 309
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 941 88 975 122
rect 949 -17 983 17
rect 949 527 983 561
rect 1012 185 1046 219
rect 1041 -17 1075 17
rect 1041 527 1075 561
<< metal1 >>
rect 0 -48 1104 -17
rect 0 -17 29 17
rect 0 17 1104 48
rect 0 496 1104 527
rect 0 527 29 561
rect 0 561 1104 592
rect 31 76 89 88
rect 31 88 43 122
rect 31 122 89 134
rect 46 134 74 278
rect 46 278 741 306
rect 63 -17 121 17
rect 63 527 121 561
rect 77 88 89 122
rect 131 76 189 88
rect 131 88 143 122
rect 131 122 189 134
rect 155 -17 213 17
rect 155 527 213 561
rect 177 88 189 91
rect 177 91 741 119
rect 177 119 189 122
rect 201 368 259 380
rect 201 380 213 414
rect 201 414 259 426
rect 244 174 302 186
rect 244 186 256 220
rect 244 220 302 232
rect 247 -17 305 17
rect 247 380 259 383
rect 247 383 385 411
rect 247 411 259 414
rect 247 527 305 561
rect 259 232 287 278
rect 290 186 302 220
rect 339 -17 397 17
rect 339 527 397 561
rect 373 368 431 380
rect 373 380 385 383
rect 373 411 385 414
rect 373 414 431 426
rect 419 380 431 383
rect 419 383 557 411
rect 419 411 431 414
rect 431 -17 489 17
rect 431 527 489 561
rect 523 -17 581 17
rect 523 527 581 561
rect 545 368 603 380
rect 545 380 557 383
rect 545 411 557 414
rect 545 414 603 426
rect 591 380 603 383
rect 591 383 1043 411
rect 591 411 603 414
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 527 765 561
rect 729 76 787 88
rect 729 88 741 91
rect 729 119 741 122
rect 729 122 787 134
rect 729 263 787 275
rect 729 275 741 278
rect 729 306 741 309
rect 729 309 787 321
rect 775 88 787 122
rect 775 275 787 278
rect 775 278 972 306
rect 775 306 787 309
rect 799 -17 857 17
rect 799 527 857 561
rect 891 -17 949 17
rect 891 527 949 561
rect 929 76 987 88
rect 929 88 941 122
rect 929 122 987 134
rect 944 134 972 278
rect 975 88 987 122
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1000 173 1058 185
rect 1000 185 1012 219
rect 1000 219 1058 231
rect 1015 231 1043 383
rect 1046 185 1058 219
rect 1075 -17 1104 17
rect 1075 527 1104 561
<< labels >>
flabel locali s 86 185 120 219 0 FreeSans 200 0 0 0 B1
port 4 nsew signal input
flabel locali s 557 185 591 219 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 698 185 732 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 798 185 832 219 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 898 185 932 219 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1104 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1104 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NPC 0 195 1104 291
<< end >>
