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
rect 109 380 309 464
rect 365 380 395 464
rect 475 347 505 497
rect 561 347 591 497
rect 647 347 677 497
rect 733 347 763 497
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
rect 56 380 109 405
rect 56 405 64 439
rect 56 439 109 464
rect 98 405 109 439
rect 309 380 365 405
rect 309 405 320 439
rect 309 439 365 464
rect 354 405 365 439
rect 395 380 418 405
rect 395 405 475 439
rect 395 439 418 464
rect 410 347 475 371
rect 410 371 418 380
rect 410 464 418 473
rect 410 473 475 497
rect 452 371 475 405
rect 452 439 475 473
rect 505 347 561 371
rect 505 371 516 405
rect 505 405 561 439
rect 505 439 516 473
rect 505 473 561 497
rect 550 371 561 405
rect 550 439 561 473
rect 591 347 647 371
rect 591 371 602 405
rect 591 405 647 439
rect 591 439 602 473
rect 591 473 647 497
rect 636 371 647 405
rect 636 439 647 473
rect 677 347 733 371
rect 677 371 688 405
rect 677 405 733 439
rect 677 439 688 473
rect 677 473 733 497
rect 722 371 733 405
rect 722 439 733 473
rect 763 347 828 371
rect 763 371 786 405
rect 763 405 828 439
rect 763 439 786 473
rect 763 473 828 497
rect 820 371 828 405
rect 820 439 828 473
<< ndiffc >>
rect 320 88 354 122
rect 418 88 452 122
rect 516 88 550 122
rect 688 88 722 122
rect 786 88 820 122
rect 913 88 947 122
<< pdiffc >>
rect 64 405 98 439
rect 320 405 354 439
rect 418 371 452 405
rect 418 439 452 473
rect 516 371 550 405
rect 516 439 550 473
rect 602 371 636 405
rect 602 439 636 473
rect 688 371 722 405
rect 688 439 722 473
rect 786 371 820 405
rect 786 439 820 473
<< poly >>
rect 109 354 309 380
rect 109 464 309 490
rect 182 249 236 265
rect 182 265 192 299
rect 182 299 236 354
rect 226 265 236 299
rect 353 180 407 196
rect 353 196 363 230
rect 353 230 407 246
rect 365 27 395 53
rect 365 158 395 180
rect 365 246 395 380
rect 365 464 395 490
rect 397 196 407 230
rect 475 37 505 63
rect 475 147 505 266
rect 475 266 602 296
rect 475 296 505 347
rect 475 497 505 523
rect 561 296 602 298
rect 561 298 677 308
rect 561 308 591 347
rect 561 497 591 523
rect 586 254 652 264
rect 586 264 602 266
rect 636 264 652 266
rect 636 266 763 296
rect 636 296 677 298
rect 647 308 677 347
rect 647 497 677 523
rect 733 37 763 63
rect 733 147 763 266
rect 733 296 763 347
rect 733 497 763 523
rect 819 180 873 196
rect 819 196 829 230
rect 819 230 873 246
rect 831 27 861 53
rect 831 158 861 180
rect 863 196 873 230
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
rect 64 389 98 405
rect 64 439 98 527
rect 155 -17 213 17
rect 155 527 213 561
rect 176 265 192 299
rect 192 299 226 405
rect 226 265 242 299
rect 247 -17 305 17
rect 247 527 305 561
rect 320 72 354 88
rect 320 122 354 138
rect 320 298 354 405
rect 320 439 354 455
rect 339 -17 397 17
rect 339 527 397 561
rect 347 196 363 230
rect 397 196 413 230
rect 418 17 452 88
rect 418 122 452 138
rect 418 355 452 371
rect 418 405 452 439
rect 418 473 452 527
rect 431 -17 489 17
rect 431 527 489 561
rect 516 72 550 88
rect 516 122 550 371
rect 516 473 550 489
rect 523 -17 581 17
rect 523 527 581 561
rect 586 264 602 298
rect 602 355 636 371
rect 602 405 636 439
rect 602 473 636 527
rect 615 -17 673 17
rect 615 527 673 561
rect 636 264 652 298
rect 688 72 722 88
rect 688 122 722 196
rect 688 196 829 230
rect 688 355 722 371
rect 688 473 722 489
rect 707 -17 765 17
rect 707 527 765 561
rect 786 72 820 88
rect 786 122 820 138
rect 786 355 820 371
rect 786 405 820 439
rect 786 473 820 527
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
rect 192 405 226 439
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
rect 516 405 550 439
rect 581 -17 615 17
rect 581 527 615 561
rect 602 264 636 298
rect 673 -17 707 17
rect 673 527 707 561
rect 688 405 722 439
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
rect 180 393 238 405
rect 180 405 192 439
rect 180 439 238 451
rect 226 405 238 408
rect 226 408 516 436
rect 226 436 238 439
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
rect 504 393 562 405
rect 504 405 516 408
rect 504 436 516 439
rect 504 439 562 451
rect 523 -17 581 17
rect 523 527 581 561
rect 550 405 562 408
rect 550 408 688 436
rect 550 436 562 439
rect 590 252 648 264
rect 590 264 602 267
rect 590 295 602 298
rect 590 298 648 310
rect 615 -17 673 17
rect 615 527 673 561
rect 636 264 648 267
rect 636 267 913 295
rect 636 295 648 298
rect 676 393 734 405
rect 676 405 688 408
rect 676 436 688 439
rect 676 439 734 451
rect 707 -17 765 17
rect 707 527 765 561
rect 722 405 734 439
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
