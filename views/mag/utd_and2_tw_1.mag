# utd_and2_tw_1: written by make mag (python -m utd.stick) from cells/utd_and2_tw_1/utd_and2_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 261
<< scnmos >>
rect 175 53 205 158
rect 287 63 317 147
rect 518 53 548 158
rect 616 63 646 147
rect 872 63 902 147
rect 982 53 1012 158
<< scpmoshvt >>
rect 202 355 402 439
rect 616 297 646 497
rect 745 297 775 497
rect 872 297 902 497
rect 982 355 1012 439
<< ndiff >>
rect 122 53 175 88
rect 122 88 130 122
rect 122 122 175 158
rect 164 88 175 122
rect 205 53 272 63
rect 205 63 287 88
rect 205 88 230 122
rect 205 122 287 147
rect 205 147 272 158
rect 264 88 287 122
rect 317 63 372 88
rect 317 88 330 122
rect 317 122 372 147
rect 364 88 372 122
rect 426 53 518 88
rect 426 88 434 122
rect 426 122 518 158
rect 468 88 518 122
rect 548 53 601 63
rect 548 63 616 88
rect 548 88 559 122
rect 548 122 616 147
rect 548 147 601 158
rect 593 88 616 122
rect 646 63 701 88
rect 646 88 659 122
rect 646 122 701 147
rect 693 88 701 122
rect 819 63 872 88
rect 819 88 827 122
rect 819 122 872 147
rect 861 88 872 122
rect 902 63 982 88
rect 902 88 925 122
rect 902 122 982 147
rect 917 53 982 63
rect 917 147 982 158
rect 959 88 982 122
rect 1012 53 1065 88
rect 1012 88 1023 122
rect 1012 122 1065 158
rect 1057 88 1065 122
<< pdiff >>
rect 122 355 202 380
rect 122 380 130 414
rect 122 414 202 439
rect 164 380 202 414
rect 402 355 455 380
rect 402 380 413 414
rect 402 414 455 439
rect 447 380 455 414
rect 551 297 616 312
rect 551 312 559 346
rect 551 346 616 380
rect 551 380 559 414
rect 551 414 616 448
rect 551 448 559 482
rect 551 482 616 497
rect 593 312 616 346
rect 593 380 616 414
rect 593 448 616 482
rect 646 297 745 312
rect 646 312 657 346
rect 646 346 745 380
rect 646 380 657 414
rect 646 414 745 448
rect 646 448 657 482
rect 646 482 745 497
rect 691 312 745 346
rect 691 380 745 414
rect 691 448 745 482
rect 775 297 872 312
rect 775 312 827 346
rect 775 346 872 380
rect 775 380 827 414
rect 775 414 872 448
rect 775 448 827 482
rect 775 482 872 497
rect 861 312 872 346
rect 861 380 872 414
rect 861 448 872 482
rect 902 297 967 312
rect 902 312 925 346
rect 902 346 967 355
rect 902 355 982 380
rect 902 380 925 414
rect 902 414 982 439
rect 902 439 967 448
rect 902 448 925 482
rect 902 482 967 497
rect 959 312 967 346
rect 959 380 982 414
rect 959 448 967 482
rect 1012 355 1065 380
rect 1012 380 1023 414
rect 1012 414 1065 439
rect 1057 380 1065 414
<< ndiffc >>
rect 130 88 164 122
rect 230 88 264 122
rect 330 88 364 122
rect 434 88 468 122
rect 559 88 593 122
rect 659 88 693 122
rect 827 88 861 122
rect 925 88 959 122
rect 1023 88 1057 122
<< pdiffc >>
rect 130 380 164 414
rect 413 380 447 414
rect 559 312 593 346
rect 559 380 593 414
rect 559 448 593 482
rect 657 312 691 346
rect 657 380 691 414
rect 657 448 691 482
rect 827 312 861 346
rect 827 380 861 414
rect 827 448 861 482
rect 925 312 959 346
rect 925 380 959 414
rect 925 448 959 482
rect 1023 380 1057 414
<< poly >>
rect 49 180 103 196
rect 49 196 59 230
rect 49 230 103 246
rect 61 246 91 288
rect 61 288 402 318
rect 93 196 103 230
rect 163 180 217 196
rect 163 196 173 230
rect 163 230 217 246
rect 175 27 205 53
rect 175 158 205 180
rect 202 318 402 355
rect 202 439 402 465
rect 207 196 217 230
rect 287 37 317 63
rect 287 147 317 198
rect 287 198 414 228
rect 398 186 464 196
rect 398 196 414 198
rect 398 228 414 230
rect 398 230 464 240
rect 448 196 464 230
rect 506 180 560 196
rect 506 196 516 230
rect 506 230 560 246
rect 518 27 548 53
rect 518 158 548 180
rect 550 196 560 230
rect 616 37 646 63
rect 616 147 646 198
rect 616 198 743 228
rect 616 228 646 297
rect 616 497 646 523
rect 727 186 793 196
rect 727 196 743 198
rect 727 228 743 230
rect 727 230 793 240
rect 745 240 775 297
rect 745 497 775 523
rect 777 196 793 198
rect 777 198 902 228
rect 777 228 793 230
rect 872 37 902 63
rect 872 147 902 198
rect 872 228 902 297
rect 872 497 902 523
rect 970 180 1024 196
rect 970 196 980 230
rect 970 230 1024 246
rect 982 27 1012 53
rect 982 158 1012 180
rect 982 246 1012 355
rect 982 439 1012 465
rect 1014 196 1024 230
<< polycont >>
rect 59 196 93 230
rect 173 196 207 230
rect 414 196 448 230
rect 516 196 550 230
rect 743 196 777 230
rect 980 196 1014 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 43 196 59 230
rect 63 -17 121 17
rect 63 527 121 561
rect 93 196 109 230
rect 114 88 130 122
rect 130 364 164 380
rect 130 414 164 527
rect 155 -17 213 17
rect 155 527 213 561
rect 157 196 173 230
rect 164 88 180 122
rect 173 230 364 231
rect 207 196 223 197
rect 207 197 364 230
rect 214 88 230 122
rect 247 -17 305 17
rect 247 527 305 561
rect 264 88 280 122
rect 314 88 330 122
rect 330 122 364 197
rect 339 -17 397 17
rect 339 527 397 561
rect 364 88 380 122
rect 397 380 413 414
rect 398 196 414 230
rect 413 320 447 380
rect 418 88 434 122
rect 431 -17 489 17
rect 431 527 489 561
rect 447 380 463 414
rect 448 196 464 230
rect 468 88 484 122
rect 500 196 516 230
rect 516 230 693 231
rect 523 -17 581 17
rect 523 527 581 561
rect 543 88 559 122
rect 543 312 559 346
rect 543 346 609 380
rect 543 380 559 414
rect 543 414 609 448
rect 543 448 559 482
rect 550 196 566 197
rect 550 197 693 230
rect 593 88 609 122
rect 593 312 609 346
rect 593 380 609 414
rect 593 448 609 482
rect 615 -17 673 17
rect 615 527 673 561
rect 643 88 659 122
rect 657 296 691 312
rect 657 346 691 380
rect 657 414 691 448
rect 657 482 691 527
rect 659 122 693 197
rect 693 88 709 122
rect 707 -17 765 17
rect 707 527 765 561
rect 727 196 743 230
rect 777 196 793 230
rect 799 -17 857 17
rect 799 527 857 561
rect 811 88 827 122
rect 811 312 827 346
rect 811 346 877 380
rect 811 380 827 414
rect 811 414 877 448
rect 811 448 827 482
rect 827 122 861 197
rect 827 197 904 231
rect 827 231 861 312
rect 861 88 877 122
rect 861 312 877 346
rect 861 380 877 414
rect 861 448 877 482
rect 891 -17 949 17
rect 891 527 949 561
rect 925 17 959 88
rect 925 122 959 138
rect 925 296 959 312
rect 925 346 959 380
rect 925 414 959 448
rect 925 482 959 527
rect 964 196 980 230
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1007 88 1023 122
rect 1007 380 1023 414
rect 1014 196 1030 230
rect 1023 320 1057 380
rect 1057 88 1073 122
rect 1057 380 1073 414
rect 1075 -17 1104 17
rect 1075 527 1104 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 59 197 93 231
rect 121 -17 155 17
rect 121 527 155 561
rect 130 88 164 122
rect 213 -17 247 17
rect 213 527 247 561
rect 230 88 264 122
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 413 286 447 320
rect 414 196 448 230
rect 434 88 468 122
rect 489 -17 523 17
rect 489 527 523 561
rect 559 88 593 122
rect 559 380 593 414
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 743 196 777 230
rect 765 -17 799 17
rect 765 527 799 561
rect 827 380 861 414
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1023 88 1057 122
rect 1023 286 1057 320
rect 1041 -17 1075 17
rect 1041 527 1075 561
<< metal1 >>
rect 0 -48 1104 -17
rect 0 -17 29 17
rect 0 17 1104 48
rect 0 496 1104 527
rect 0 527 29 561
rect 0 561 1104 592
rect 47 185 105 197
rect 47 197 59 231
rect 47 231 105 243
rect 62 243 90 383
rect 62 383 559 411
rect 63 -17 121 17
rect 63 527 121 561
rect 93 197 105 231
rect 118 76 176 88
rect 118 88 130 122
rect 118 122 176 134
rect 133 134 161 289
rect 133 289 413 317
rect 155 -17 213 17
rect 155 527 213 561
rect 164 88 176 122
rect 218 76 276 88
rect 218 88 230 122
rect 218 122 276 134
rect 247 -17 305 17
rect 247 527 305 561
rect 264 88 276 91
rect 264 91 434 119
rect 264 119 276 122
rect 339 -17 397 17
rect 339 527 397 561
rect 401 274 459 286
rect 401 286 413 289
rect 401 317 413 320
rect 401 320 459 332
rect 402 184 460 196
rect 402 196 414 230
rect 402 230 460 242
rect 417 242 445 274
rect 422 76 480 88
rect 422 88 434 91
rect 422 119 434 122
rect 422 122 480 134
rect 431 -17 489 17
rect 431 527 489 561
rect 447 286 459 289
rect 447 289 1023 317
rect 447 317 459 320
rect 448 196 460 230
rect 468 88 480 122
rect 523 -17 581 17
rect 523 527 581 561
rect 547 76 605 88
rect 547 88 559 122
rect 547 122 605 134
rect 547 368 605 380
rect 547 380 559 383
rect 547 411 559 414
rect 547 414 605 426
rect 593 88 605 91
rect 593 91 1023 119
rect 593 119 605 122
rect 593 380 605 383
rect 593 383 827 411
rect 593 411 605 414
rect 615 -17 673 17
rect 615 527 673 561
rect 707 -17 765 17
rect 707 527 765 561
rect 731 184 789 196
rect 731 196 743 230
rect 731 230 789 242
rect 746 242 774 289
rect 777 196 789 230
rect 799 -17 857 17
rect 799 527 857 561
rect 815 368 873 380
rect 815 380 827 383
rect 815 411 827 414
rect 815 414 873 426
rect 861 380 873 414
rect 891 -17 949 17
rect 891 527 949 561
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1011 76 1069 88
rect 1011 88 1023 91
rect 1011 119 1023 122
rect 1011 122 1069 134
rect 1011 274 1069 286
rect 1011 286 1023 289
rect 1011 317 1023 320
rect 1011 320 1069 332
rect 1057 88 1069 122
rect 1057 286 1069 320
rect 1075 -17 1104 17
rect 1075 527 1104 561
<< labels >>
flabel locali s 285 197 319 231 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 614 197 648 231 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 870 197 904 231 0 FreeSans 200 0 0 0 Z
port 4 nsew signal output
flabel locali s 980 196 1014 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1104 48 1 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 496 1104 592 1 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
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
