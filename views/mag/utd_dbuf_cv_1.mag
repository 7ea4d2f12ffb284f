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
rect 121 380 321 464
rect 377 380 407 464
rect 475 347 505 497
rect 561 347 591 497
rect 647 347 677 497
rect 733 347 763 497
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
rect 68 380 121 405
rect 68 405 76 439
rect 68 439 121 464
rect 110 405 121 439
rect 321 380 377 405
rect 321 405 332 439
rect 321 439 377 464
rect 366 405 377 439
rect 407 380 430 405
rect 407 405 475 439
rect 407 439 430 464
rect 422 347 475 371
rect 422 371 430 380
rect 422 464 430 473
rect 422 473 475 497
rect 464 371 475 405
rect 464 439 475 473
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
rect 763 347 816 371
rect 763 371 774 405
rect 763 405 816 439
rect 763 439 774 473
rect 763 473 816 497
rect 808 371 816 405
rect 808 439 816 473
<< ndiffc >>
rect 332 88 366 122
rect 430 88 464 122
rect 516 88 550 122
rect 774 88 808 122
rect 901 88 935 122
<< pdiffc >>
rect 76 405 110 439
rect 332 405 366 439
rect 430 371 464 405
rect 430 439 464 473
rect 516 371 550 405
rect 516 439 550 473
rect 602 371 636 405
rect 602 439 636 473
rect 688 371 722 405
rect 688 439 722 473
rect 774 371 808 405
rect 774 439 808 473
<< poly >>
rect 121 354 321 380
rect 121 464 321 490
rect 194 238 248 254
rect 194 254 204 288
rect 194 288 248 354
rect 238 254 248 288
rect 365 169 419 185
rect 365 185 375 219
rect 365 219 419 235
rect 377 37 407 63
rect 377 147 407 169
rect 377 235 407 380
rect 377 464 407 490
rect 409 185 419 219
rect 475 37 505 63
rect 475 147 505 255
rect 475 255 602 285
rect 475 285 505 347
rect 475 497 505 523
rect 561 285 602 287
rect 561 287 677 297
rect 561 297 591 347
rect 561 497 591 523
rect 586 243 652 253
rect 586 253 602 255
rect 636 253 652 255
rect 636 255 763 285
rect 636 285 677 287
rect 647 297 677 347
rect 647 497 677 523
rect 733 285 763 347
rect 733 497 763 523
rect 807 169 861 185
rect 807 185 817 219
rect 807 219 861 235
rect 819 37 849 63
rect 819 147 849 169
rect 851 185 861 219
<< polycont >>
rect 204 254 238 288
rect 375 185 409 219
rect 602 253 636 287
rect 817 185 851 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 63 -17 121 17
rect 63 527 121 561
rect 76 389 110 405
rect 76 439 110 527
rect 155 -17 213 17
rect 155 527 213 561
rect 188 254 204 288
rect 204 288 238 405
rect 238 254 254 288
rect 247 -17 305 17
rect 247 527 305 561
rect 332 72 366 88
rect 332 122 366 138
rect 332 287 366 405
rect 332 439 366 455
rect 339 -17 397 17
rect 339 527 397 561
rect 359 185 375 219
rect 409 185 425 219
rect 430 17 464 88
rect 430 122 464 138
rect 430 355 464 371
rect 430 405 464 439
rect 430 473 464 527
rect 431 -17 489 17
rect 431 527 489 561
rect 516 72 550 88
rect 516 122 550 371
rect 516 473 550 489
rect 523 -17 581 17
rect 523 527 581 561
rect 586 253 602 287
rect 602 355 636 371
rect 602 405 636 439
rect 602 473 636 527
rect 615 -17 673 17
rect 615 527 673 561
rect 636 253 652 287
rect 688 355 722 371
rect 688 473 722 489
rect 707 -17 765 17
rect 707 527 765 561
rect 774 72 808 88
rect 774 122 808 138
rect 774 355 808 371
rect 774 405 808 439
rect 774 473 808 527
rect 799 -17 857 17
rect 799 527 857 561
rect 801 185 817 219
rect 851 185 867 219
rect 891 -17 949 17
rect 891 527 949 561
rect 901 72 935 88
rect 901 122 935 253
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 204 405 238 439
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 332 88 366 122
rect 332 253 366 287
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 516 405 550 439
rect 581 -17 615 17
rect 581 527 615 561
rect 602 253 636 287
rect 673 -17 707 17
rect 673 527 707 561
rect 688 405 722 439
rect 765 -17 799 17
rect 765 527 799 561
rect 774 88 808 122
rect 857 -17 891 17
rect 857 527 891 561
rect 901 253 935 287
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
rect 192 393 250 405
rect 192 405 204 439
rect 192 439 250 451
rect 238 405 250 408
rect 238 408 516 436
rect 238 436 250 439
rect 247 -17 305 17
rect 247 527 305 561
rect 320 76 378 88
rect 320 88 332 122
rect 320 122 378 134
rect 320 241 378 253
rect 320 253 332 287
rect 320 287 378 299
rect 339 -17 397 17
rect 339 527 397 561
rect 366 88 378 91
rect 366 91 774 119
rect 366 119 378 122
rect 366 253 378 256
rect 366 256 602 284
rect 366 284 378 287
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
rect 590 241 648 253
rect 590 253 602 256
rect 590 284 602 287
rect 590 287 648 299
rect 615 -17 673 17
rect 615 527 673 561
rect 636 253 648 256
rect 636 256 901 284
rect 636 284 648 287
rect 676 393 734 405
rect 676 405 688 408
rect 676 436 688 439
rect 676 439 734 451
rect 707 -17 765 17
rect 707 527 765 561
rect 722 405 734 439
rect 762 76 820 88
rect 762 88 774 91
rect 762 119 774 122
rect 762 122 820 134
rect 799 -17 857 17
rect 799 527 857 561
rect 808 88 820 122
rect 889 241 947 253
rect 889 253 901 256
rect 889 284 901 287
rect 889 287 947 299
rect 891 -17 949 17
rect 891 527 949 561
rect 935 253 947 287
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
