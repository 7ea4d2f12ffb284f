# utd_and2_cv_1: written by make mag (python -m utd.stick) from cells/utd_and2_cv_1/utd_and2_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< scnmos >>
rect 258 63 288 147
rect 348 63 378 147
rect 450 63 480 147
rect 550 63 580 147
<< scpmoshvt >>
rect 86 297 116 497
rect 172 297 202 497
rect 258 297 288 497
rect 356 355 386 439
rect 442 355 642 439
<< ndiff >>
rect 205 63 258 88
rect 205 88 213 122
rect 205 122 258 147
rect 247 88 258 122
rect 288 63 348 88
rect 288 88 299 122
rect 288 122 348 147
rect 333 88 348 122
rect 378 63 450 88
rect 378 88 397 122
rect 378 122 450 147
rect 431 88 450 122
rect 480 63 550 88
rect 480 88 497 122
rect 480 122 550 147
rect 531 88 550 122
rect 580 63 639 88
rect 580 88 597 122
rect 580 122 639 147
rect 631 88 639 122
<< pdiff >>
rect 33 297 86 312
rect 33 312 41 346
rect 33 346 86 380
rect 33 380 41 414
rect 33 414 86 448
rect 33 448 41 482
rect 33 482 86 497
rect 75 312 86 346
rect 75 380 86 414
rect 75 448 86 482
rect 116 297 172 312
rect 116 312 127 346
rect 116 346 172 380
rect 116 380 127 414
rect 116 414 172 448
rect 116 448 127 482
rect 116 482 172 497
rect 161 312 172 346
rect 161 380 172 414
rect 161 448 172 482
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
rect 288 297 341 312
rect 288 312 299 346
rect 288 346 341 355
rect 288 355 356 380
rect 288 380 299 414
rect 288 414 356 439
rect 288 439 341 448
rect 288 448 299 482
rect 288 482 341 497
rect 333 312 341 346
rect 333 380 356 414
rect 333 448 341 482
rect 386 355 442 380
rect 386 380 397 414
rect 386 414 442 439
rect 431 380 442 414
rect 642 355 695 380
rect 642 380 653 414
rect 642 414 695 439
rect 687 380 695 414
<< ndiffc >>
rect 213 88 247 122
rect 299 88 333 122
rect 397 88 431 122
rect 497 88 531 122
rect 597 88 631 122
<< pdiffc >>
rect 41 312 75 346
rect 41 380 75 414
rect 41 448 75 482
rect 127 312 161 346
rect 127 380 161 414
rect 127 448 161 482
rect 213 312 247 346
rect 213 380 247 414
rect 213 448 247 482
rect 299 312 333 346
rect 299 380 333 414
rect 299 448 333 482
rect 397 380 431 414
rect 653 380 687 414
<< poly >>
rect 74 170 128 186
rect 74 186 84 220
rect 74 220 128 236
rect 86 236 116 297
rect 86 497 116 523
rect 118 186 128 187
rect 118 187 288 217
rect 118 217 128 220
rect 172 217 202 297
rect 172 497 202 523
rect 258 37 288 63
rect 258 147 288 187
rect 258 217 288 297
rect 258 497 288 523
rect 330 175 396 185
rect 330 185 346 219
rect 330 219 396 229
rect 348 37 378 63
rect 348 147 378 175
rect 356 229 386 355
rect 356 439 386 465
rect 380 185 396 219
rect 438 169 492 185
rect 438 185 448 219
rect 438 219 492 235
rect 442 277 680 307
rect 442 307 642 355
rect 442 439 642 465
rect 450 37 480 63
rect 450 147 480 169
rect 482 185 492 219
rect 538 169 592 185
rect 538 185 548 219
rect 538 219 592 235
rect 550 37 580 63
rect 550 147 580 169
rect 582 185 592 219
rect 638 169 692 185
rect 638 185 648 219
rect 638 219 692 235
rect 650 235 680 277
rect 682 185 692 219
<< polycont >>
rect 84 186 118 220
rect 346 185 380 219
rect 448 185 482 219
rect 548 185 582 219
rect 648 185 682 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 25 312 41 346
rect 25 346 91 380
rect 25 380 41 414
rect 25 414 91 448
rect 25 448 41 482
rect 63 -17 121 17
rect 63 527 121 561
rect 68 186 84 220
rect 75 312 91 346
rect 75 380 91 414
rect 75 448 91 482
rect 118 186 134 220
rect 127 296 161 312
rect 127 346 161 380
rect 127 414 161 448
rect 127 482 161 527
rect 155 -17 213 17
rect 155 527 213 561
rect 197 88 213 122
rect 197 312 213 346
rect 197 346 263 380
rect 197 380 213 414
rect 197 414 263 448
rect 197 448 213 482
rect 213 122 247 312
rect 247 -17 305 17
rect 247 88 263 122
rect 247 312 263 346
rect 247 380 263 414
rect 247 448 263 482
rect 247 527 305 561
rect 299 17 333 88
rect 299 122 333 138
rect 299 296 333 312
rect 299 346 333 380
rect 299 414 333 448
rect 299 482 333 527
rect 330 185 346 219
rect 339 -17 397 17
rect 339 527 397 561
rect 380 185 396 219
rect 381 88 397 122
rect 381 380 397 414
rect 397 309 431 380
rect 431 -17 489 17
rect 431 88 447 122
rect 431 380 447 414
rect 431 527 489 561
rect 432 185 448 219
rect 481 88 497 122
rect 482 185 498 219
rect 523 -17 581 17
rect 523 527 581 561
rect 531 88 547 122
rect 532 185 548 219
rect 581 88 597 122
rect 582 185 598 219
rect 615 -17 673 17
rect 615 527 673 561
rect 631 88 647 122
rect 632 185 648 219
rect 653 364 687 380
rect 653 414 687 527
rect 682 185 698 219
rect 707 -17 736 17
rect 707 527 736 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 41 380 75 414
rect 84 186 118 220
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 380 247 414
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 275 431 309
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 597 88 631 122
rect 648 185 682 219
rect 673 -17 707 17
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 0 17 736 48
rect 0 496 736 527
rect 0 527 29 561
rect 0 561 736 592
rect 29 368 87 380
rect 29 380 41 414
rect 29 414 87 426
rect 63 -17 121 17
rect 63 527 121 561
rect 72 174 130 186
rect 72 186 84 220
rect 72 220 130 232
rect 75 380 87 383
rect 75 383 213 411
rect 75 411 87 414
rect 87 232 115 278
rect 87 278 397 306
rect 118 186 130 220
rect 155 -17 213 17
rect 155 527 213 561
rect 201 368 259 380
rect 201 380 213 383
rect 201 411 213 414
rect 201 414 259 426
rect 247 -17 305 17
rect 247 380 259 383
rect 247 383 679 411
rect 247 411 259 414
rect 247 527 305 561
rect 339 -17 397 17
rect 339 527 397 561
rect 385 263 443 275
rect 385 275 397 278
rect 385 306 397 309
rect 385 309 443 321
rect 431 -17 489 17
rect 431 275 443 278
rect 431 278 529 306
rect 431 306 443 309
rect 431 527 489 561
rect 501 91 597 119
rect 501 119 529 278
rect 523 -17 581 17
rect 523 527 581 561
rect 585 76 643 88
rect 585 88 597 91
rect 585 119 597 122
rect 585 122 643 134
rect 615 -17 673 17
rect 615 527 673 561
rect 631 88 643 122
rect 636 173 694 185
rect 636 185 648 219
rect 636 219 694 231
rect 651 231 679 383
rect 682 185 694 219
rect 707 -17 736 17
rect 707 527 736 561
<< labels >>
flabel locali s 213 185 247 219 0 FreeSans 200 0 0 0 Z
port 4 nsew signal output
flabel locali s 346 185 380 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 448 185 482 219 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 548 185 582 219 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 736 48 1 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NPC 0 195 736 291
<< end >>
