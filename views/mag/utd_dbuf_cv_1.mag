# utd_dbuf_cv_1: written by make mag (python -m utd.stick) from cells/utd_dbuf_cv_1/utd_dbuf_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< scnmos >>
rect 254 63 284 147
rect 537 63 567 147
rect 623 63 653 147
<< scpmoshvt >>
rect 82 297 112 497
rect 168 297 198 497
rect 254 297 284 497
rect 352 355 552 439
rect 623 355 653 439
<< ndiff >>
rect 201 63 254 88
rect 201 88 209 122
rect 201 122 254 147
rect 243 88 254 122
rect 284 63 337 88
rect 284 88 295 122
rect 284 122 337 147
rect 329 88 337 122
rect 428 63 537 88
rect 428 88 436 122
rect 428 122 537 147
rect 470 88 537 122
rect 567 63 623 88
rect 567 88 578 122
rect 567 122 623 147
rect 612 88 623 122
rect 653 63 706 88
rect 653 88 664 122
rect 653 122 706 147
rect 698 88 706 122
<< pdiff >>
rect 29 297 82 312
rect 29 312 37 346
rect 29 346 82 380
rect 29 380 37 414
rect 29 414 82 448
rect 29 448 37 482
rect 29 482 82 497
rect 71 312 82 346
rect 71 380 82 414
rect 71 448 82 482
rect 112 297 168 312
rect 112 312 123 346
rect 112 346 168 380
rect 112 380 123 414
rect 112 414 168 448
rect 112 448 123 482
rect 112 482 168 497
rect 157 312 168 346
rect 157 380 168 414
rect 157 448 168 482
rect 198 297 254 312
rect 198 312 209 346
rect 198 346 254 380
rect 198 380 209 414
rect 198 414 254 448
rect 198 448 209 482
rect 198 482 254 497
rect 243 312 254 346
rect 243 380 254 414
rect 243 448 254 482
rect 284 297 337 312
rect 284 312 295 346
rect 284 346 337 355
rect 284 355 352 380
rect 284 380 295 414
rect 284 414 352 439
rect 284 439 337 448
rect 284 448 295 482
rect 284 482 337 497
rect 329 312 337 346
rect 329 380 352 414
rect 329 448 337 482
rect 552 355 623 380
rect 552 380 578 414
rect 552 414 623 439
rect 612 380 623 414
rect 653 355 706 380
rect 653 380 664 414
rect 653 414 706 439
rect 698 380 706 414
<< ndiffc >>
rect 209 88 243 122
rect 295 88 329 122
rect 436 88 470 122
rect 578 88 612 122
rect 664 88 698 122
<< pdiffc >>
rect 37 312 71 346
rect 37 380 71 414
rect 37 448 71 482
rect 123 312 157 346
rect 123 380 157 414
rect 123 448 157 482
rect 209 312 243 346
rect 209 380 243 414
rect 209 448 243 482
rect 295 312 329 346
rect 295 380 329 414
rect 295 448 329 482
rect 578 380 612 414
rect 664 380 698 414
<< poly >>
rect 70 169 284 185
rect 70 185 80 219
rect 70 219 124 235
rect 82 162 284 169
rect 82 235 112 297
rect 82 497 112 523
rect 114 185 284 192
rect 114 192 124 219
rect 168 192 198 297
rect 168 497 198 523
rect 254 37 284 63
rect 254 147 284 162
rect 254 192 284 297
rect 254 497 284 523
rect 352 277 552 355
rect 352 439 552 465
rect 425 169 479 185
rect 425 185 435 219
rect 425 219 479 277
rect 469 185 479 219
rect 525 169 579 185
rect 525 185 535 219
rect 525 219 579 235
rect 537 37 567 63
rect 537 147 567 169
rect 569 185 579 219
rect 621 175 687 185
rect 621 185 637 219
rect 621 219 687 229
rect 623 37 653 63
rect 623 147 653 175
rect 623 229 653 355
rect 623 439 653 465
rect 671 185 687 219
<< polycont >>
rect 80 185 114 219
rect 435 185 469 219
rect 535 185 569 219
rect 637 185 671 219
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 21 312 37 346
rect 21 346 87 380
rect 21 380 37 414
rect 21 414 87 448
rect 21 448 37 482
rect 63 -17 121 17
rect 63 527 121 561
rect 64 185 80 219
rect 71 312 87 346
rect 71 380 87 414
rect 71 448 87 482
rect 114 185 130 219
rect 123 296 157 312
rect 123 346 157 380
rect 123 414 157 448
rect 123 482 157 527
rect 155 -17 213 17
rect 155 527 213 561
rect 193 88 209 122
rect 193 312 209 346
rect 193 346 259 380
rect 193 380 209 414
rect 193 414 259 448
rect 193 448 209 482
rect 209 122 243 312
rect 243 88 259 122
rect 243 312 259 346
rect 243 380 259 414
rect 243 448 259 482
rect 247 -17 305 17
rect 247 527 305 561
rect 295 17 329 88
rect 295 122 329 138
rect 295 296 329 312
rect 295 346 329 380
rect 295 414 329 448
rect 295 482 329 527
rect 339 -17 397 17
rect 339 527 397 561
rect 419 185 435 219
rect 420 88 436 122
rect 431 -17 489 17
rect 431 527 489 561
rect 435 219 469 380
rect 469 185 485 219
rect 470 88 486 122
rect 519 185 535 219
rect 523 -17 581 17
rect 523 527 581 561
rect 562 88 578 122
rect 562 380 578 414
rect 569 185 585 219
rect 578 309 612 380
rect 612 88 628 122
rect 612 380 628 414
rect 615 -17 673 17
rect 615 527 673 561
rect 621 185 637 219
rect 664 17 698 88
rect 664 122 698 138
rect 664 364 698 380
rect 664 414 698 527
rect 671 185 687 219
rect 707 -17 736 17
rect 707 527 736 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 37 380 71 414
rect 80 185 114 219
rect 121 -17 155 17
rect 121 527 155 561
rect 209 380 243 414
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 435 380 469 414
rect 436 88 470 122
rect 489 -17 523 17
rect 489 527 523 561
rect 578 275 612 309
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 0 17 736 48
rect 0 496 736 527
rect 0 527 29 561
rect 0 561 736 592
rect 25 368 83 380
rect 25 380 37 414
rect 25 414 83 426
rect 63 -17 121 17
rect 63 527 121 561
rect 68 173 126 185
rect 68 185 80 219
rect 68 219 126 231
rect 71 380 83 383
rect 71 383 209 411
rect 71 411 83 414
rect 83 231 111 278
rect 83 278 578 306
rect 114 185 126 219
rect 155 -17 213 17
rect 155 527 213 561
rect 197 368 255 380
rect 197 380 209 383
rect 197 411 209 414
rect 197 414 255 426
rect 243 380 255 383
rect 243 383 435 411
rect 243 411 255 414
rect 247 -17 305 17
rect 247 527 305 561
rect 339 -17 397 17
rect 339 527 397 561
rect 423 368 481 380
rect 423 380 435 383
rect 423 411 435 414
rect 423 414 481 426
rect 424 76 482 88
rect 424 88 436 122
rect 424 122 482 134
rect 431 -17 489 17
rect 431 527 489 561
rect 439 134 467 278
rect 469 380 481 414
rect 470 88 482 122
rect 523 -17 581 17
rect 523 527 581 561
rect 566 263 624 275
rect 566 275 578 278
rect 566 306 578 309
rect 566 309 624 321
rect 612 275 624 309
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 736 17
rect 707 527 736 561
<< labels >>
flabel locali s 209 185 243 219 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
flabel locali s 535 185 569 219 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 637 185 671 219 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 736 48 1 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 4 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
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
