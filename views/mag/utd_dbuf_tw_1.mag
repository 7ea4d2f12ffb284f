# utd_dbuf_tw_1: written by make mag (python -m utd.stick) from cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 261
<< scnmos >>
rect 365 53 395 158
rect 475 63 505 147
rect 733 63 763 147
rect 831 53 861 158
<< scpmoshvt >>
rect 109 384 309 468
rect 365 384 395 468
rect 475 351 505 501
rect 561 351 591 501
rect 647 351 677 501
rect 733 351 763 501
<< ndiff >>
rect 312 53 365 88
rect 312 88 320 122
rect 312 122 365 158
rect 354 88 365 122
rect 395 53 460 63
rect 395 63 475 88
rect 395 88 418 122
rect 395 122 475 147
rect 395 147 460 158
rect 452 88 475 122
rect 505 63 558 88
rect 505 88 516 122
rect 505 122 558 147
rect 550 88 558 122
rect 680 63 733 88
rect 680 88 688 122
rect 680 122 733 147
rect 722 88 733 122
rect 763 63 831 88
rect 763 88 786 122
rect 763 122 831 147
rect 778 53 831 63
rect 778 147 831 158
rect 820 88 831 122
rect 861 53 955 88
rect 861 88 913 122
rect 861 122 955 158
rect 947 88 955 122
<< pdiff >>
rect 56 384 109 409
rect 56 409 64 443
rect 56 443 109 468
rect 98 409 109 443
rect 309 384 365 409
rect 309 409 320 443
rect 309 443 365 468
rect 354 409 365 443
rect 395 384 418 409
rect 395 409 475 443
rect 395 443 418 468
rect 410 351 475 375
rect 410 375 418 384
rect 410 468 418 477
rect 410 477 475 501
rect 452 375 475 409
rect 452 443 475 477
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
rect 763 351 828 375
rect 763 375 786 409
rect 763 409 828 443
rect 763 443 786 477
rect 763 477 828 501
rect 820 375 828 409
rect 820 443 828 477
<< ndiffc >>
rect 320 88 354 122
rect 418 88 452 122
rect 516 88 550 122
rect 688 88 722 122
rect 786 88 820 122
rect 913 88 947 122
<< pdiffc >>
rect 64 409 98 443
rect 320 409 354 443
rect 418 375 452 409
rect 418 443 452 477
rect 516 375 550 409
rect 516 443 550 477
rect 602 375 636 409
rect 602 443 636 477
rect 688 375 722 409
rect 688 443 722 477
rect 786 375 820 409
rect 786 443 820 477
<< poly >>
rect 109 358 309 384
rect 109 468 309 494
rect 176 255 242 265
rect 176 265 192 299
rect 176 299 242 358
rect 226 265 242 299
rect 347 186 413 196
rect 347 196 363 230
rect 347 230 413 240
rect 365 27 395 53
rect 365 158 395 186
rect 365 240 395 384
rect 365 468 395 494
rect 397 196 413 230
rect 475 37 505 63
rect 475 147 505 266
rect 475 266 602 296
rect 475 296 505 351
rect 475 501 505 527
rect 561 296 602 298
rect 561 298 677 308
rect 561 308 591 351
rect 561 501 591 527
rect 586 254 652 264
rect 586 264 602 266
rect 636 264 652 266
rect 636 266 763 296
rect 636 296 677 298
rect 647 308 677 351
rect 647 501 677 527
rect 733 37 763 63
rect 733 147 763 266
rect 733 296 763 351
rect 733 501 763 527
rect 813 186 879 196
rect 813 196 829 230
rect 813 230 879 240
rect 831 27 861 53
rect 831 158 861 186
rect 863 196 879 230
<< polycont >>
rect 192 265 226 299
rect 363 196 397 230
rect 602 264 636 298
rect 829 196 863 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 64 393 98 409
rect 64 443 98 527
rect 155 -17 213 17
rect 155 527 213 561
rect 176 265 192 299
rect 192 299 226 409
rect 226 265 242 299
rect 247 -17 305 17
rect 247 527 305 561
rect 320 72 354 88
rect 320 122 354 138
rect 320 298 354 409
rect 320 443 354 459
rect 339 -17 397 17
rect 339 527 397 561
rect 347 196 363 230
rect 397 196 413 230
rect 418 17 452 88
rect 418 122 452 138
rect 418 359 452 375
rect 418 409 452 443
rect 418 477 452 527
rect 431 -17 489 17
rect 431 527 489 561
rect 516 72 550 88
rect 516 122 550 375
rect 516 477 550 493
rect 523 -17 581 17
rect 523 527 581 561
rect 586 264 602 298
rect 602 359 636 375
rect 602 409 636 443
rect 602 477 636 527
rect 615 -17 673 17
rect 615 527 673 561
rect 636 264 652 298
rect 688 72 722 88
rect 688 122 722 196
rect 688 196 829 230
rect 688 359 722 375
rect 688 477 722 493
rect 707 -17 765 17
rect 707 527 765 561
rect 786 72 820 88
rect 786 122 820 138
rect 786 359 820 375
rect 786 409 820 443
rect 786 477 820 527
rect 799 -17 857 17
rect 799 527 857 561
rect 863 196 879 230
rect 891 -17 949 17
rect 891 527 949 561
rect 913 72 947 88
rect 913 122 947 264
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 192 409 226 443
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 320 88 354 122
rect 320 264 354 298
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 516 409 550 443
rect 581 -17 615 17
rect 581 527 615 561
rect 602 264 636 298
rect 673 -17 707 17
rect 673 527 707 561
rect 688 409 722 443
rect 765 -17 799 17
rect 765 527 799 561
rect 786 88 820 122
rect 857 -17 891 17
rect 857 527 891 561
rect 913 264 947 298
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
rect 180 397 238 409
rect 180 409 192 443
rect 180 443 238 455
rect 226 409 238 412
rect 226 412 516 440
rect 226 440 238 443
rect 247 -17 305 17
rect 247 527 305 561
rect 308 76 366 88
rect 308 88 320 122
rect 308 122 366 134
rect 308 252 366 264
rect 308 264 320 298
rect 308 298 366 310
rect 339 -17 397 17
rect 339 527 397 561
rect 354 88 366 91
rect 354 91 786 119
rect 354 119 366 122
rect 354 264 366 267
rect 354 267 602 295
rect 354 295 366 298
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
rect 590 252 648 264
rect 590 264 602 267
rect 590 295 602 298
rect 590 298 648 310
rect 615 -17 673 17
rect 615 527 673 561
rect 636 264 648 267
rect 636 267 913 295
rect 636 295 648 298
rect 676 397 734 409
rect 676 409 688 412
rect 676 440 688 443
rect 676 443 734 455
rect 707 -17 765 17
rect 707 527 765 561
rect 722 409 734 443
rect 774 76 832 88
rect 774 88 786 91
rect 774 119 786 122
rect 774 122 832 134
rect 799 -17 857 17
rect 799 527 857 561
rect 820 88 832 122
rect 891 -17 949 17
rect 891 527 949 561
rect 901 252 959 264
rect 901 264 913 267
rect 901 295 913 298
rect 901 298 959 310
rect 947 264 959 298
rect 983 -17 1012 17
rect 983 527 1012 561
<< labels >>
flabel locali s 363 196 397 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 516 196 550 230 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
flabel locali s 829 196 863 230 0 FreeSans 200 0 0 0 A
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
