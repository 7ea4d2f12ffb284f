# utd_maj3_cv_1: written by make mag (python -m utd.stick) from cells/utd_maj3_cv_1/utd_maj3_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 0 -17 736 261
rect 0 827 736 1105
<< scnmos >>
rect 90 63 120 147
rect 176 63 206 147
rect 261 63 291 147
rect 347 63 377 147
rect 444 63 474 147
rect 530 63 560 147
rect 530 957 560 1041
rect 616 63 646 147
<< scpmoshvt >>
rect 90 649 120 733
rect 176 649 376 733
rect 444 591 474 791
rect 530 591 560 791
rect 616 591 646 791
<< ndiff >>
rect 37 63 90 88
rect 37 88 45 122
rect 37 122 90 147
rect 79 88 90 122
rect 120 63 176 88
rect 120 88 131 122
rect 120 122 176 147
rect 165 88 176 122
rect 206 63 261 147
rect 291 63 347 88
rect 291 88 302 122
rect 291 122 347 147
rect 336 88 347 122
rect 377 63 444 147
rect 474 63 530 88
rect 474 88 485 122
rect 474 122 530 147
rect 477 957 530 982
rect 477 982 485 1016
rect 477 1016 530 1041
rect 519 88 530 122
rect 519 982 530 1016
rect 560 63 616 147
rect 560 957 613 982
rect 560 982 571 1016
rect 560 1016 613 1041
rect 605 982 613 1016
rect 646 63 699 88
rect 646 88 657 122
rect 646 122 699 147
rect 691 88 699 122
<< pdiff >>
rect 37 649 90 674
rect 37 674 45 708
rect 37 708 90 733
rect 79 674 90 708
rect 120 649 176 674
rect 120 674 131 708
rect 120 708 176 733
rect 165 674 176 708
rect 376 649 444 674
rect 376 674 399 708
rect 376 708 444 733
rect 391 591 444 606
rect 391 606 399 640
rect 391 640 444 649
rect 391 733 444 742
rect 391 742 399 776
rect 391 776 444 791
rect 433 606 444 640
rect 433 674 444 708
rect 433 742 444 776
rect 474 591 530 606
rect 474 606 485 640
rect 474 640 530 674
rect 474 674 485 708
rect 474 708 530 742
rect 474 742 485 776
rect 474 776 530 791
rect 519 606 530 640
rect 519 674 530 708
rect 519 742 530 776
rect 560 591 616 606
rect 560 606 571 640
rect 560 640 616 674
rect 560 674 571 708
rect 560 708 616 742
rect 560 742 571 776
rect 560 776 616 791
rect 605 606 616 640
rect 605 674 616 708
rect 605 742 616 776
rect 646 591 699 606
rect 646 606 657 640
rect 646 640 699 674
rect 646 674 657 708
rect 646 708 699 742
rect 646 742 657 776
rect 646 776 699 791
rect 691 606 699 640
rect 691 674 699 708
rect 691 742 699 776
<< ndiffc >>
rect 45 88 79 122
rect 131 88 165 122
rect 302 88 336 122
rect 485 88 519 122
rect 485 982 519 1016
rect 571 982 605 1016
rect 657 88 691 122
<< pdiffc >>
rect 45 674 79 708
rect 131 674 165 708
rect 399 606 433 640
rect 399 674 433 708
rect 399 742 433 776
rect 485 606 519 640
rect 485 674 519 708
rect 485 742 519 776
rect 571 606 605 640
rect 571 674 605 708
rect 571 742 605 776
rect 657 606 691 640
rect 657 674 691 708
rect 657 742 691 776
<< poly >>
rect 78 211 132 227
rect 78 227 88 261
rect 78 261 132 277
rect 90 37 120 63
rect 90 147 120 211
rect 90 277 120 649
rect 90 733 120 759
rect 122 227 132 261
rect 164 319 218 335
rect 164 335 174 369
rect 164 369 218 385
rect 176 37 206 63
rect 176 147 206 319
rect 176 623 376 649
rect 176 733 376 759
rect 208 335 218 369
rect 249 759 303 898
rect 249 898 259 932
rect 249 932 303 948
rect 261 37 291 63
rect 261 147 291 427
rect 261 427 485 457
rect 293 898 303 932
rect 335 319 389 335
rect 335 335 345 369
rect 335 369 389 385
rect 347 37 377 63
rect 347 147 377 319
rect 379 335 389 369
rect 384 900 474 910
rect 384 910 400 944
rect 384 944 450 954
rect 432 211 486 227
rect 432 227 442 261
rect 432 261 486 277
rect 434 910 474 912
rect 434 912 646 942
rect 434 942 450 944
rect 444 37 474 63
rect 444 147 474 211
rect 444 565 474 591
rect 444 791 474 900
rect 469 415 560 425
rect 469 425 485 427
rect 469 457 485 459
rect 469 459 535 469
rect 476 227 486 261
rect 519 425 560 457
rect 519 457 535 459
rect 530 37 560 63
rect 530 147 560 415
rect 530 565 560 591
rect 530 791 560 912
rect 530 942 560 957
rect 530 1041 560 1067
rect 604 211 658 227
rect 604 227 614 261
rect 604 261 658 277
rect 604 319 658 335
rect 604 335 614 369
rect 604 369 658 385
rect 616 37 646 63
rect 616 147 646 211
rect 616 385 646 591
rect 616 791 646 912
rect 648 227 658 261
rect 648 335 658 369
<< polycont >>
rect 88 227 122 261
rect 174 335 208 369
rect 259 898 293 932
rect 345 335 379 369
rect 400 910 434 944
rect 442 227 476 261
rect 485 425 519 459
rect 614 227 648 261
rect 614 335 648 369
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 0 1071 29 1105
rect 45 17 79 88
rect 45 122 79 138
rect 45 227 88 261
rect 45 561 79 674
rect 45 708 79 724
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 115 88 131 122
rect 115 674 131 708
rect 122 227 138 261
rect 131 122 165 159
rect 131 708 165 910
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 158 335 174 369
rect 165 88 181 122
rect 165 674 181 708
rect 208 335 345 369
rect 243 898 259 932
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 259 708 293 898
rect 286 88 302 122
rect 293 898 309 932
rect 336 88 352 122
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 379 335 395 369
rect 384 910 400 944
rect 399 561 433 606
rect 399 640 433 674
rect 399 708 433 742
rect 399 776 433 792
rect 426 227 442 261
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 434 910 450 944
rect 442 261 476 369
rect 469 88 485 122
rect 469 425 485 459
rect 469 606 485 640
rect 469 640 535 674
rect 469 674 485 708
rect 469 708 535 742
rect 469 742 485 776
rect 469 982 485 1016
rect 476 227 614 261
rect 485 122 519 159
rect 485 776 519 898
rect 485 898 562 932
rect 485 932 519 982
rect 519 88 535 122
rect 519 425 562 459
rect 519 606 535 640
rect 519 674 535 708
rect 519 742 535 776
rect 519 982 535 1016
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 528 335 562 425
rect 571 561 605 606
rect 571 640 605 674
rect 571 708 605 742
rect 571 776 605 792
rect 571 966 605 982
rect 571 1016 605 1071
rect 598 335 614 369
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 641 88 657 122
rect 641 606 657 640
rect 641 640 707 674
rect 641 674 657 708
rect 641 708 707 742
rect 641 742 657 776
rect 648 227 664 261
rect 648 335 664 369
rect 691 88 707 122
rect 691 606 707 640
rect 691 674 707 708
rect 691 742 707 776
rect 707 -17 736 17
rect 707 527 736 561
rect 707 1071 736 1105
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 527 155 561
rect 121 1071 155 1105
rect 131 159 165 193
rect 131 910 165 944
rect 213 -17 247 17
rect 213 527 247 561
rect 213 1071 247 1105
rect 259 674 293 708
rect 302 88 336 122
rect 305 -17 339 17
rect 305 527 339 561
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 527 431 561
rect 397 1071 431 1105
rect 400 910 434 944
rect 485 159 519 193
rect 485 674 519 708
rect 489 -17 523 17
rect 489 527 523 561
rect 489 1071 523 1105
rect 581 -17 615 17
rect 581 527 615 561
rect 581 1071 615 1105
rect 614 335 648 369
rect 657 88 691 122
rect 657 674 691 708
rect 673 -17 707 17
rect 673 527 707 561
rect 673 1071 707 1105
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 0 17 736 48
rect 0 496 736 527
rect 0 527 29 561
rect 0 561 736 592
rect 0 1040 736 1071
rect 0 1071 29 1105
rect 0 1105 736 1136
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 119 147 177 159
rect 119 159 131 193
rect 119 193 177 205
rect 119 898 177 910
rect 119 910 131 944
rect 119 944 177 956
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 165 159 177 162
rect 165 162 485 190
rect 165 190 177 193
rect 165 910 177 913
rect 165 913 400 941
rect 165 941 177 944
rect 247 -17 305 17
rect 247 527 305 561
rect 247 662 305 674
rect 247 674 259 708
rect 247 708 305 720
rect 247 1071 305 1105
rect 290 76 348 88
rect 290 88 302 122
rect 290 122 348 134
rect 293 674 305 677
rect 293 677 485 705
rect 293 705 305 708
rect 336 88 348 91
rect 336 91 657 119
rect 336 119 348 122
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 388 898 446 910
rect 388 910 400 913
rect 388 941 400 944
rect 388 944 446 956
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 434 910 446 944
rect 473 147 531 159
rect 473 159 485 162
rect 473 190 485 193
rect 473 193 531 205
rect 473 662 531 674
rect 473 674 485 677
rect 473 705 485 708
rect 473 708 531 720
rect 519 159 531 193
rect 519 674 531 677
rect 519 677 657 705
rect 519 705 531 708
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 602 323 660 335
rect 602 335 614 369
rect 602 369 660 381
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 617 119 657 122
rect 617 122 703 134
rect 617 134 645 323
rect 645 76 703 88
rect 645 88 657 91
rect 645 662 703 674
rect 645 674 657 677
rect 645 705 657 708
rect 645 708 703 720
rect 648 335 660 369
rect 691 88 703 122
rect 691 674 703 708
rect 707 -17 736 17
rect 707 527 736 561
rect 707 1071 736 1105
<< labels >>
flabel locali s 528 898 562 932 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 175 335 209 369 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 442 335 476 369 0 FreeSans 200 0 0 0 C
port 4 nsew signal input
flabel locali s 528 335 562 369 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 45 227 79 261 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 736 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 1071 63 1105 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 736 1136 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 1088
string LEFclass CORE
string LEFsite utd_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203 0 885 736 1126
string MASKHINTS_PSDM 0 271 736 817
string MASKHINTS_HVTP 0 250 736 838
string MASKHINTS_NPC 0 195 736 497 0 797 736 893
<< end >>
