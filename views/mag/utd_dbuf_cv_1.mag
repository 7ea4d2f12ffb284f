# utd_dbuf_cv_1: written by make mag (python -m utd.stick) from cells/utd_dbuf_cv_1/utd_dbuf_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 261
<< scnmos >>
rect 377 63 407 147
rect 475 63 505 147
rect 819 63 849 147
<< scpmoshvt >>
rect 121 384 321 468
rect 377 384 407 468
rect 475 351 505 501
rect 561 351 591 501
rect 647 351 677 501
rect 733 351 763 501
<< ndiff >>
rect 324 63 377 88
rect 324 88 332 122
rect 324 122 377 147
rect 366 88 377 122
rect 407 63 475 88
rect 407 88 430 122
rect 407 122 475 147
rect 464 88 475 122
rect 505 63 558 88
rect 505 88 516 122
rect 505 122 558 147
rect 550 88 558 122
rect 766 63 819 88
rect 766 88 774 122
rect 766 122 819 147
rect 808 88 819 122
rect 849 63 943 88
rect 849 88 901 122
rect 849 122 943 147
rect 935 88 943 122
<< pdiff >>
rect 68 384 121 409
rect 68 409 76 443
rect 68 443 121 468
rect 110 409 121 443
rect 321 384 377 409
rect 321 409 332 443
rect 321 443 377 468
rect 366 409 377 443
rect 407 384 430 409
rect 407 409 475 443
rect 407 443 430 468
rect 422 351 475 375
rect 422 375 430 384
rect 422 468 430 477
rect 422 477 475 501
rect 464 375 475 409
rect 464 443 475 477
rect 505 351 561 375
rect 505 375 516 409
rect 505 409 561 443
rect 505 443 516 477
rect 505 477 561 501
rect 550 375 561 409
rect 550 443 561 477
rect 591 351 647 375
rect 591 375 602 409
rect 591 409 647 443
rect 591 443 602 477
rect 591 477 647 501
rect 636 375 647 409
rect 636 443 647 477
rect 677 351 733 375
rect 677 375 688 409
rect 677 409 733 443
rect 677 443 688 477
rect 677 477 733 501
rect 722 375 733 409
rect 722 443 733 477
rect 763 351 816 375
rect 763 375 774 409
rect 763 409 816 443
rect 763 443 774 477
rect 763 477 816 501
rect 808 375 816 409
rect 808 443 816 477
<< ndiffc >>
rect 332 88 366 122
rect 430 88 464 122
rect 516 88 550 122
rect 774 88 808 122
rect 901 88 935 122
<< pdiffc >>
rect 76 409 110 443
rect 332 409 366 443
rect 430 375 464 409
rect 430 443 464 477
rect 516 375 550 409
rect 516 443 550 477
rect 602 375 636 409
rect 602 443 636 477
rect 688 375 722 409
rect 688 443 722 477
rect 774 375 808 409
rect 774 443 808 477
<< poly >>
rect 121 358 321 384
rect 121 468 321 494
rect 188 260 254 270
rect 188 270 204 304
rect 188 304 254 358
rect 238 270 254 304
rect 359 175 425 185
rect 359 185 375 219
rect 359 219 425 229
rect 377 37 407 63
rect 377 147 407 175
rect 377 229 407 384
rect 377 468 407 494
rect 409 185 425 219
rect 475 37 505 63
rect 475 147 505 271
rect 475 271 602 301
rect 475 301 505 351
rect 475 501 505 527
rect 561 301 602 303
rect 561 303 677 313
rect 561 313 591 351
rect 561 501 591 527
rect 586 259 652 269
rect 586 269 602 271
rect 636 269 652 271
rect 636 271 763 301
rect 636 301 677 303
rect 647 313 677 351
rect 647 501 677 527
rect 733 301 763 351
rect 733 501 763 527
rect 801 175 867 185
rect 801 185 817 219
rect 801 219 867 229
rect 819 37 849 63
rect 819 147 849 175
rect 851 185 867 219
<< polycont >>
rect 204 270 238 304
rect 375 185 409 219
rect 602 269 636 303
rect 817 185 851 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 76 393 110 409
rect 76 443 110 527
rect 155 -17 213 17
rect 155 527 213 561
rect 188 270 204 304
rect 204 304 238 409
rect 238 270 254 304
rect 247 -17 305 17
rect 247 527 305 561
rect 332 72 366 88
rect 332 122 366 138
rect 332 303 366 409
rect 332 443 366 459
rect 339 -17 397 17
rect 339 527 397 561
rect 359 185 375 219
rect 409 185 425 219
rect 430 17 464 88
rect 430 122 464 138
rect 430 359 464 375
rect 430 409 464 443
rect 430 477 464 527
rect 431 -17 489 17
rect 431 527 489 561
rect 516 72 550 88
rect 516 122 550 375
rect 516 477 550 493
rect 523 -17 581 17
rect 523 527 581 561
rect 586 269 602 303
rect 602 359 636 375
rect 602 409 636 443
rect 602 477 636 527
rect 615 -17 673 17
rect 615 527 673 561
rect 636 269 652 303
rect 688 359 722 375
rect 688 477 722 493
rect 707 -17 765 17
rect 707 527 765 561
rect 774 72 808 88
rect 774 122 808 138
rect 774 359 808 375
rect 774 409 808 443
rect 774 477 808 527
rect 799 -17 857 17
rect 799 527 857 561
rect 801 185 817 219
rect 851 185 867 219
rect 891 -17 949 17
rect 891 527 949 561
rect 901 72 935 88
rect 901 122 935 269
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 204 409 238 443
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 332 88 366 122
rect 332 269 366 303
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 516 409 550 443
rect 581 -17 615 17
rect 581 527 615 561
rect 602 269 636 303
rect 673 -17 707 17
rect 673 527 707 561
rect 688 409 722 443
rect 765 -17 799 17
rect 765 527 799 561
rect 774 88 808 122
rect 857 -17 891 17
rect 857 527 891 561
rect 901 269 935 303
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
rect 155 -17 213 17
rect 155 527 213 561
rect 192 397 250 409
rect 192 409 204 443
rect 192 443 250 455
rect 238 409 250 412
rect 238 412 516 440
rect 238 440 250 443
rect 247 -17 305 17
rect 247 527 305 561
rect 320 76 378 88
rect 320 88 332 122
rect 320 122 378 134
rect 320 257 378 269
rect 320 269 332 303
rect 320 303 378 315
rect 339 -17 397 17
rect 339 527 397 561
rect 366 88 378 91
rect 366 91 774 119
rect 366 119 378 122
rect 366 269 378 272
rect 366 272 602 300
rect 366 300 378 303
rect 431 -17 489 17
rect 431 527 489 561
rect 504 397 562 409
rect 504 409 516 412
rect 504 440 516 443
rect 504 443 562 455
rect 523 -17 581 17
rect 523 527 581 561
rect 550 409 562 412
rect 550 412 688 440
rect 550 440 562 443
rect 590 257 648 269
rect 590 269 602 272
rect 590 300 602 303
rect 590 303 648 315
rect 615 -17 673 17
rect 615 527 673 561
rect 636 269 648 272
rect 636 272 901 300
rect 636 300 648 303
rect 676 397 734 409
rect 676 409 688 412
rect 676 440 688 443
rect 676 443 734 455
rect 707 -17 765 17
rect 707 527 765 561
rect 722 409 734 443
rect 762 76 820 88
rect 762 88 774 91
rect 762 119 774 122
rect 762 122 820 134
rect 799 -17 857 17
rect 799 527 857 561
rect 808 88 820 122
rect 889 257 947 269
rect 889 269 901 272
rect 889 300 901 303
rect 889 303 947 315
rect 891 -17 949 17
rect 891 527 949 561
rect 935 269 947 303
rect 983 -17 1012 17
rect 983 527 1012 561
<< labels >>
flabel locali s 375 185 409 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 516 185 550 219 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
flabel locali s 817 185 851 219 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1012 48 1 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 4 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_HVTP 0 250 1012 544
<< end >>
