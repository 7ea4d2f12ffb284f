# utd_ao21_cv_1: written by make mag (python -m utd.stick) from cells/utd_ao21_cv_1/utd_ao21_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< scnmos >>
rect 263 63 293 147
rect 361 63 391 147
rect 461 63 491 147
rect 561 63 591 147
rect 729 63 759 147
<< scpmoshvt >>
rect 91 297 121 497
rect 177 297 207 497
rect 263 297 293 497
rect 361 355 391 439
rect 476 355 676 439
<< ndiff >>
rect 210 63 263 88
rect 210 88 218 122
rect 210 122 263 147
rect 252 88 263 122
rect 293 63 361 88
rect 293 88 304 122
rect 293 122 361 147
rect 338 88 361 122
rect 391 63 461 88
rect 391 88 402 122
rect 391 122 461 147
rect 436 88 461 122
rect 491 63 561 88
rect 491 88 502 122
rect 491 122 561 147
rect 536 88 561 122
rect 591 63 729 88
rect 591 88 643 122
rect 591 122 729 147
rect 677 88 729 122
rect 759 63 812 88
rect 759 88 770 122
rect 759 122 812 147
rect 804 88 812 122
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
rect 293 297 346 312
rect 293 312 304 346
rect 293 346 346 355
rect 293 355 361 380
rect 293 380 304 414
rect 293 414 361 439
rect 293 439 346 448
rect 293 448 304 482
rect 293 482 346 497
rect 338 312 346 346
rect 338 380 361 414
rect 338 448 346 482
rect 391 355 476 380
rect 391 380 402 414
rect 391 414 476 439
rect 436 380 476 414
rect 676 355 769 380
rect 676 380 727 414
rect 676 414 769 439
rect 761 380 769 414
<< ndiffc >>
rect 218 88 252 122
rect 304 88 338 122
rect 402 88 436 122
rect 502 88 536 122
rect 643 88 677 122
rect 770 88 804 122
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
rect 402 380 436 414
rect 727 380 761 414
<< poly >>
rect 79 170 133 186
rect 79 186 89 220
rect 79 220 133 236
rect 91 236 121 297
rect 91 497 121 523
rect 123 186 133 187
rect 123 187 293 217
rect 123 217 133 220
rect 177 217 207 297
rect 177 497 207 523
rect 263 37 293 63
rect 263 147 293 187
rect 263 217 293 297
rect 263 497 293 523
rect 349 169 403 185
rect 349 185 359 219
rect 349 219 403 235
rect 361 37 391 63
rect 361 147 391 169
rect 361 235 391 355
rect 361 439 391 465
rect 393 185 403 219
rect 449 169 503 185
rect 449 185 459 219
rect 449 219 503 235
rect 461 37 491 63
rect 461 147 491 169
rect 476 277 859 307
rect 476 307 676 355
rect 476 439 676 465
rect 493 185 503 219
rect 549 169 603 185
rect 549 185 559 219
rect 549 219 603 235
rect 561 37 591 63
rect 561 147 591 169
rect 593 185 603 219
rect 717 169 771 185
rect 717 185 727 219
rect 717 219 771 235
rect 729 37 759 63
rect 729 147 759 169
rect 761 185 771 219
rect 817 169 871 185
rect 817 185 827 219
rect 817 219 871 235
rect 829 235 859 277
rect 861 185 871 219
<< polycont >>
rect 89 186 123 220
rect 359 185 393 219
rect 459 185 493 219
rect 559 185 593 219
rect 727 185 761 219
rect 827 185 861 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 30 312 46 346
rect 30 346 96 380
rect 30 380 46 414
rect 30 414 96 448
rect 30 448 46 482
rect 63 -17 121 17
rect 63 527 121 561
rect 73 186 89 220
rect 80 312 96 346
rect 80 380 96 414
rect 80 448 96 482
rect 123 186 139 220
rect 132 296 166 312
rect 132 346 166 380
rect 132 414 166 448
rect 132 482 166 527
rect 155 -17 213 17
rect 155 527 213 561
rect 202 88 218 122
rect 202 312 218 346
rect 202 346 268 380
rect 202 380 218 414
rect 202 414 268 448
rect 202 448 218 482
rect 218 122 252 312
rect 247 -17 305 17
rect 247 527 305 561
rect 252 88 268 122
rect 252 312 268 346
rect 252 380 268 414
rect 252 448 268 482
rect 304 17 338 88
rect 304 122 338 138
rect 304 296 338 312
rect 304 346 338 380
rect 304 414 338 448
rect 304 482 338 527
rect 339 -17 397 17
rect 339 527 397 561
rect 343 185 359 219
rect 386 88 402 122
rect 386 380 402 414
rect 393 185 409 219
rect 402 309 436 380
rect 431 -17 489 17
rect 431 527 489 561
rect 436 88 452 122
rect 436 380 452 414
rect 443 185 459 219
rect 486 88 502 122
rect 493 185 509 219
rect 523 -17 581 17
rect 523 527 581 561
rect 536 88 552 122
rect 543 185 559 219
rect 593 185 609 219
rect 615 -17 673 17
rect 615 527 673 561
rect 627 88 643 122
rect 643 122 677 186
rect 677 88 693 122
rect 707 -17 765 17
rect 707 527 765 561
rect 711 185 727 219
rect 727 364 761 380
rect 727 414 761 527
rect 754 88 770 122
rect 761 185 777 219
rect 799 -17 857 17
rect 799 527 857 561
rect 804 88 820 122
rect 811 185 827 219
rect 861 185 877 219
rect 891 -17 920 17
rect 891 527 920 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 46 380 80 414
rect 89 186 123 220
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 218 380 252 414
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 402 88 436 122
rect 402 275 436 309
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 643 186 677 220
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 770 88 804 122
rect 827 185 861 219
rect 857 -17 891 17
rect 857 527 891 561
<< metal1 >>
rect 0 -48 920 -17
rect 0 -17 29 17
rect 0 17 920 48
rect 0 496 920 527
rect 0 527 29 561
rect 0 561 920 592
rect 34 368 92 380
rect 34 380 46 414
rect 34 414 92 426
rect 63 -17 121 17
rect 63 527 121 561
rect 77 174 135 186
rect 77 186 89 220
rect 77 220 135 232
rect 80 380 92 383
rect 80 383 218 411
rect 80 411 92 414
rect 92 232 120 278
rect 92 278 402 306
rect 123 186 135 220
rect 155 -17 213 17
rect 155 527 213 561
rect 206 368 264 380
rect 206 380 218 383
rect 206 411 218 414
rect 206 414 264 426
rect 247 -17 305 17
rect 247 527 305 561
rect 252 380 264 383
rect 252 383 858 411
rect 252 411 264 414
rect 339 -17 397 17
rect 339 527 397 561
rect 390 76 448 88
rect 390 88 402 122
rect 390 122 448 134
rect 390 263 448 275
rect 390 275 402 278
rect 390 306 402 309
rect 390 309 448 321
rect 431 -17 489 17
rect 431 527 489 561
rect 436 88 448 91
rect 436 91 770 119
rect 436 119 448 122
rect 436 275 448 278
rect 436 278 674 306
rect 436 306 448 309
rect 523 -17 581 17
rect 523 527 581 561
rect 615 -17 673 17
rect 615 527 673 561
rect 631 174 689 186
rect 631 186 643 220
rect 631 220 689 232
rect 646 232 674 278
rect 677 186 689 220
rect 707 -17 765 17
rect 707 527 765 561
rect 758 76 816 88
rect 758 88 770 91
rect 758 119 770 122
rect 758 122 816 134
rect 799 -17 857 17
rect 799 527 857 561
rect 804 88 816 122
rect 815 173 873 185
rect 815 185 827 219
rect 815 219 873 231
rect 830 231 858 383
rect 861 185 873 219
rect 891 -17 920 17
rect 891 527 920 561
<< labels >>
flabel locali s 218 185 252 219 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 359 185 393 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 459 185 493 219 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 559 185 593 219 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 727 185 761 219 0 FreeSans 200 0 0 0 B1
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 920 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 920 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NPC 0 195 920 291
<< end >>
