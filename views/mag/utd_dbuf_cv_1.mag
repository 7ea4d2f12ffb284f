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
rect 521 63 551 147
rect 804 63 834 147
rect 890 63 920 147
<< scpmoshvt >>
rect 91 297 121 497
rect 177 297 207 497
rect 263 297 293 497
rect 349 297 379 497
rect 435 297 465 497
rect 521 297 551 497
rect 619 355 819 439
rect 890 355 920 439
<< ndiff >>
rect 468 63 521 88
rect 468 88 476 122
rect 468 122 521 147
rect 510 88 521 122
rect 551 63 604 88
rect 551 88 562 122
rect 551 122 604 147
rect 596 88 604 122
rect 695 63 804 88
rect 695 88 703 122
rect 695 122 804 147
rect 737 88 804 122
rect 834 63 890 88
rect 834 88 845 122
rect 834 122 890 147
rect 879 88 890 122
rect 920 63 973 88
rect 920 88 931 122
rect 920 122 973 147
rect 965 88 973 122
<< pdiff >>
rect 38 297 91 312
rect 38 312 46 346
rect 38 346 91 380
rect 38 380 46 414
rect 38 414 91 448
rect 38 448 46 482
rect 38 482 91 497
rect 80 312 91 346
rect 80 380 91 414
rect 80 448 91 482
rect 121 297 177 312
rect 121 312 132 346
rect 121 346 177 380
rect 121 380 132 414
rect 121 414 177 448
rect 121 448 132 482
rect 121 482 177 497
rect 166 312 177 346
rect 166 380 177 414
rect 166 448 177 482
rect 207 297 263 312
rect 207 312 218 346
rect 207 346 263 380
rect 207 380 218 414
rect 207 414 263 448
rect 207 448 218 482
rect 207 482 263 497
rect 252 312 263 346
rect 252 380 263 414
rect 252 448 263 482
rect 293 297 349 312
rect 293 312 304 346
rect 293 346 349 380
rect 293 380 304 414
rect 293 414 349 448
rect 293 448 304 482
rect 293 482 349 497
rect 338 312 349 346
rect 338 380 349 414
rect 338 448 349 482
rect 379 297 435 312
rect 379 312 390 346
rect 379 346 435 380
rect 379 380 390 414
rect 379 414 435 448
rect 379 448 390 482
rect 379 482 435 497
rect 424 312 435 346
rect 424 380 435 414
rect 424 448 435 482
rect 465 297 521 312
rect 465 312 476 346
rect 465 346 521 380
rect 465 380 476 414
rect 465 414 521 448
rect 465 448 476 482
rect 465 482 521 497
rect 510 312 521 346
rect 510 380 521 414
rect 510 448 521 482
rect 551 297 604 312
rect 551 312 562 346
rect 551 346 604 355
rect 551 355 619 380
rect 551 380 562 414
rect 551 414 619 439
rect 551 439 604 448
rect 551 448 562 482
rect 551 482 604 497
rect 596 312 604 346
rect 596 380 619 414
rect 596 448 604 482
rect 819 355 890 380
rect 819 380 845 414
rect 819 414 890 439
rect 879 380 890 414
rect 920 355 973 380
rect 920 380 931 414
rect 920 414 973 439
rect 965 380 973 414
<< ndiffc >>
rect 476 88 510 122
rect 562 88 596 122
rect 703 88 737 122
rect 845 88 879 122
rect 931 88 965 122
<< pdiffc >>
rect 46 312 80 346
rect 46 380 80 414
rect 46 448 80 482
rect 132 312 166 346
rect 132 380 166 414
rect 132 448 166 482
rect 218 312 252 346
rect 218 380 252 414
rect 218 448 252 482
rect 304 312 338 346
rect 304 380 338 414
rect 304 448 338 482
rect 390 312 424 346
rect 390 380 424 414
rect 390 448 424 482
rect 476 312 510 346
rect 476 380 510 414
rect 476 448 510 482
rect 562 312 596 346
rect 562 380 596 414
rect 562 448 596 482
rect 845 380 879 414
rect 931 380 965 414
<< poly >>
rect 79 169 551 185
rect 79 185 89 219
rect 79 219 133 235
rect 91 162 551 169
rect 91 235 121 297
rect 91 497 121 523
rect 123 185 551 192
rect 123 192 133 219
rect 177 192 207 297
rect 177 497 207 523
rect 263 192 293 297
rect 263 497 293 523
rect 349 192 379 297
rect 349 497 379 523
rect 435 192 465 297
rect 435 497 465 523
rect 521 37 551 63
rect 521 147 551 162
rect 521 192 551 297
rect 521 497 551 523
rect 619 277 819 355
rect 619 439 819 465
rect 692 169 746 185
rect 692 185 702 219
rect 692 219 746 277
rect 736 185 746 219
rect 792 169 846 185
rect 792 185 802 219
rect 792 219 846 235
rect 804 37 834 63
rect 804 147 834 169
rect 836 185 846 219
rect 888 175 954 185
rect 888 185 904 219
rect 888 219 954 229
rect 890 37 920 63
rect 890 147 920 175
rect 890 229 920 355
rect 890 439 920 465
rect 938 185 954 219
<< polycont >>
rect 89 185 123 219
rect 702 185 736 219
rect 802 185 836 219
rect 904 185 938 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 46 296 80 312
rect 46 346 80 380
rect 46 414 80 448
rect 46 482 80 527
rect 63 -17 121 17
rect 63 527 121 561
rect 73 185 89 219
rect 116 312 132 346
rect 116 346 182 380
rect 116 380 132 414
rect 116 414 182 448
rect 116 448 132 482
rect 123 185 139 219
rect 155 -17 213 17
rect 155 527 213 561
rect 166 312 182 346
rect 166 380 182 414
rect 166 448 182 482
rect 218 296 252 312
rect 218 346 252 380
rect 218 414 252 448
rect 218 482 252 527
rect 247 -17 305 17
rect 247 527 305 561
rect 288 312 304 346
rect 288 346 354 380
rect 288 380 304 414
rect 288 414 354 448
rect 288 448 304 482
rect 338 312 354 346
rect 338 380 354 414
rect 338 448 354 482
rect 339 -17 397 17
rect 339 527 397 561
rect 390 296 424 312
rect 390 346 424 380
rect 390 414 424 448
rect 390 482 424 527
rect 431 -17 489 17
rect 431 527 489 561
rect 460 88 476 122
rect 460 312 476 346
rect 460 346 526 380
rect 460 380 476 414
rect 460 414 526 448
rect 460 448 476 482
rect 476 122 510 312
rect 510 88 526 122
rect 510 312 526 346
rect 510 380 526 414
rect 510 448 526 482
rect 523 -17 581 17
rect 523 527 581 561
rect 562 17 596 88
rect 562 122 596 138
rect 562 296 596 312
rect 562 346 596 380
rect 562 414 596 448
rect 562 482 596 527
rect 615 -17 673 17
rect 615 527 673 561
rect 686 185 702 219
rect 687 88 703 122
rect 702 219 736 380
rect 707 -17 765 17
rect 707 527 765 561
rect 736 185 752 219
rect 737 88 753 122
rect 786 185 802 219
rect 799 -17 857 17
rect 799 527 857 561
rect 829 88 845 122
rect 829 380 845 414
rect 836 185 852 219
rect 845 309 879 380
rect 879 88 895 122
rect 879 380 895 414
rect 888 185 904 219
rect 891 -17 949 17
rect 891 527 949 561
rect 931 17 965 88
rect 931 122 965 138
rect 931 364 965 380
rect 931 414 965 527
rect 938 185 954 219
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 89 185 123 219
rect 121 -17 155 17
rect 121 527 155 561
rect 132 380 166 414
rect 213 -17 247 17
rect 213 527 247 561
rect 304 380 338 414
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 476 380 510 414
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 702 380 736 414
rect 703 88 737 122
rect 765 -17 799 17
rect 765 527 799 561
rect 845 275 879 309
rect 857 -17 891 17
rect 857 527 891 561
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
rect 77 173 135 185
rect 77 185 89 219
rect 77 219 135 231
rect 92 231 120 278
rect 92 278 845 306
rect 120 368 178 380
rect 120 380 132 414
rect 120 414 178 426
rect 123 185 135 219
rect 155 -17 213 17
rect 155 527 213 561
rect 166 380 178 383
rect 166 383 304 411
rect 166 411 178 414
rect 247 -17 305 17
rect 247 527 305 561
rect 292 368 350 380
rect 292 380 304 383
rect 292 411 304 414
rect 292 414 350 426
rect 338 380 350 383
rect 338 383 476 411
rect 338 411 350 414
rect 339 -17 397 17
rect 339 527 397 561
rect 431 -17 489 17
rect 431 527 489 561
rect 464 368 522 380
rect 464 380 476 383
rect 464 411 476 414
rect 464 414 522 426
rect 510 380 522 383
rect 510 383 702 411
rect 510 411 522 414
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 690 368 748 380
rect 690 380 702 383
rect 690 411 702 414
rect 690 414 748 426
rect 691 76 749 88
rect 691 88 703 122
rect 691 122 749 134
rect 706 134 734 278
rect 707 -17 765 17
rect 707 527 765 561
rect 736 380 748 414
rect 737 88 749 122
rect 799 -17 857 17
rect 799 527 857 561
rect 833 263 891 275
rect 833 275 845 278
rect 833 306 845 309
rect 833 309 891 321
rect 879 275 891 309
rect 891 -17 949 17
rect 891 527 949 561
rect 983 -17 1012 17
rect 983 527 1012 561
<< labels >>
flabel locali s 476 185 510 219 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
flabel locali s 802 185 836 219 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 904 185 938 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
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
string MASKHINTS_NPC 0 195 1012 291
<< end >>
