# utd_maj3_cv_1: written by make mag (python -m utd.stick) from cells/utd_maj3_cv_1/utd_maj3_cv_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 827
<< pwell >>
rect 0 -17 1012 261
rect 0 827 1012 1105
<< scnmos >>
rect 99 63 129 147
rect 185 63 215 147
rect 270 63 300 147
rect 356 63 386 147
rect 453 63 483 147
rect 539 63 569 147
rect 539 957 569 1041
rect 625 63 655 147
<< scpmoshvt >>
rect 99 649 129 733
rect 185 649 385 733
rect 453 591 483 791
rect 539 591 569 791
rect 625 591 655 791
rect 711 591 741 791
rect 797 591 827 791
rect 883 591 913 791
<< ndiff >>
rect 46 63 99 88
rect 46 88 54 122
rect 46 122 99 147
rect 88 88 99 122
rect 129 63 185 88
rect 129 88 140 122
rect 129 122 185 147
rect 174 88 185 122
rect 215 63 270 147
rect 300 63 356 88
rect 300 88 311 122
rect 300 122 356 147
rect 345 88 356 122
rect 386 63 453 147
rect 483 63 539 88
rect 483 88 494 122
rect 483 122 539 147
rect 486 957 539 982
rect 486 982 494 1016
rect 486 1016 539 1041
rect 528 88 539 122
rect 528 982 539 1016
rect 569 63 625 147
rect 569 957 622 982
rect 569 982 580 1016
rect 569 1016 622 1041
rect 614 982 622 1016
rect 655 63 708 88
rect 655 88 666 122
rect 655 122 708 147
rect 700 88 708 122
<< pdiff >>
rect 46 649 99 674
rect 46 674 54 708
rect 46 708 99 733
rect 88 674 99 708
rect 129 649 185 674
rect 129 674 140 708
rect 129 708 185 733
rect 174 674 185 708
rect 385 649 453 674
rect 385 674 408 708
rect 385 708 453 733
rect 400 591 453 606
rect 400 606 408 640
rect 400 640 453 649
rect 400 733 453 742
rect 400 742 408 776
rect 400 776 453 791
rect 442 606 453 640
rect 442 674 453 708
rect 442 742 453 776
rect 483 591 539 606
rect 483 606 494 640
rect 483 640 539 674
rect 483 674 494 708
rect 483 708 539 742
rect 483 742 494 776
rect 483 776 539 791
rect 528 606 539 640
rect 528 674 539 708
rect 528 742 539 776
rect 569 591 625 606
rect 569 606 580 640
rect 569 640 625 674
rect 569 674 580 708
rect 569 708 625 742
rect 569 742 580 776
rect 569 776 625 791
rect 614 606 625 640
rect 614 674 625 708
rect 614 742 625 776
rect 655 591 711 606
rect 655 606 666 640
rect 655 640 711 674
rect 655 674 666 708
rect 655 708 711 742
rect 655 742 666 776
rect 655 776 711 791
rect 700 606 711 640
rect 700 674 711 708
rect 700 742 711 776
rect 741 591 797 606
rect 741 606 752 640
rect 741 640 797 674
rect 741 674 752 708
rect 741 708 797 742
rect 741 742 752 776
rect 741 776 797 791
rect 786 606 797 640
rect 786 674 797 708
rect 786 742 797 776
rect 827 591 883 606
rect 827 606 838 640
rect 827 640 883 674
rect 827 674 838 708
rect 827 708 883 742
rect 827 742 838 776
rect 827 776 883 791
rect 872 606 883 640
rect 872 674 883 708
rect 872 742 883 776
rect 913 591 966 606
rect 913 606 924 640
rect 913 640 966 674
rect 913 674 924 708
rect 913 708 966 742
rect 913 742 924 776
rect 913 776 966 791
rect 958 606 966 640
rect 958 674 966 708
rect 958 742 966 776
<< ndiffc >>
rect 54 88 88 122
rect 140 88 174 122
rect 311 88 345 122
rect 494 88 528 122
rect 494 982 528 1016
rect 580 982 614 1016
rect 666 88 700 122
<< pdiffc >>
rect 54 674 88 708
rect 140 674 174 708
rect 408 606 442 640
rect 408 674 442 708
rect 408 742 442 776
rect 494 606 528 640
rect 494 674 528 708
rect 494 742 528 776
rect 580 606 614 640
rect 580 674 614 708
rect 580 742 614 776
rect 666 606 700 640
rect 666 674 700 708
rect 666 742 700 776
rect 752 606 786 640
rect 752 674 786 708
rect 752 742 786 776
rect 838 606 872 640
rect 838 674 872 708
rect 838 742 872 776
rect 924 606 958 640
rect 924 674 958 708
rect 924 742 958 776
<< poly >>
rect 87 211 141 227
rect 87 227 97 261
rect 87 261 141 277
rect 99 37 129 63
rect 99 147 129 211
rect 99 277 129 649
rect 99 733 129 759
rect 131 227 141 261
rect 173 319 227 335
rect 173 335 183 369
rect 173 369 227 385
rect 185 37 215 63
rect 185 147 215 319
rect 185 623 385 649
rect 185 733 385 759
rect 217 335 227 369
rect 258 759 312 898
rect 258 898 268 932
rect 258 932 312 948
rect 270 37 300 63
rect 270 147 300 427
rect 270 427 494 457
rect 302 898 312 932
rect 344 319 398 335
rect 344 335 354 369
rect 344 369 398 385
rect 356 37 386 63
rect 356 147 386 319
rect 388 335 398 369
rect 393 900 483 910
rect 393 910 409 944
rect 393 944 459 954
rect 441 211 495 227
rect 441 227 451 261
rect 441 261 495 277
rect 443 910 483 912
rect 443 912 913 942
rect 443 942 459 944
rect 453 37 483 63
rect 453 147 483 211
rect 453 565 483 591
rect 453 791 483 900
rect 478 415 569 425
rect 478 425 494 427
rect 478 457 494 459
rect 478 459 544 469
rect 485 227 495 261
rect 528 425 569 457
rect 528 457 544 459
rect 539 37 569 63
rect 539 147 569 415
rect 539 565 569 591
rect 539 791 569 912
rect 539 942 569 957
rect 539 1041 569 1067
rect 613 211 667 227
rect 613 227 623 261
rect 613 261 667 277
rect 613 319 667 335
rect 613 335 623 369
rect 613 369 667 385
rect 625 37 655 63
rect 625 147 655 211
rect 625 385 655 591
rect 625 791 655 912
rect 657 227 667 261
rect 657 335 667 369
rect 711 565 741 591
rect 711 791 741 912
rect 797 565 827 591
rect 797 791 827 912
rect 883 565 913 591
rect 883 791 913 912
<< polycont >>
rect 97 227 131 261
rect 183 335 217 369
rect 268 898 302 932
rect 354 335 388 369
rect 409 910 443 944
rect 451 227 485 261
rect 494 425 528 459
rect 623 227 657 261
rect 623 335 657 369
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 0 1071 29 1105
rect 54 17 88 88
rect 54 122 88 138
rect 54 227 97 261
rect 54 561 88 674
rect 54 708 88 724
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 124 88 140 122
rect 124 674 140 708
rect 131 227 147 261
rect 140 122 174 159
rect 140 708 174 910
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 167 335 183 369
rect 174 88 190 122
rect 174 674 190 708
rect 217 335 354 369
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 252 898 268 932
rect 268 708 302 898
rect 295 88 311 122
rect 302 898 318 932
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 345 88 361 122
rect 388 335 404 369
rect 393 910 409 944
rect 408 561 442 606
rect 408 640 442 674
rect 408 708 442 742
rect 408 776 442 792
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 435 227 451 261
rect 443 910 459 944
rect 451 261 485 369
rect 478 88 494 122
rect 478 425 494 459
rect 478 606 494 640
rect 478 640 544 674
rect 478 674 494 708
rect 478 708 544 742
rect 478 742 494 776
rect 478 982 494 1016
rect 485 227 623 261
rect 494 122 528 159
rect 494 776 528 898
rect 494 898 571 932
rect 494 932 528 982
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 528 88 544 122
rect 528 425 571 459
rect 528 606 544 640
rect 528 674 544 708
rect 528 742 544 776
rect 528 982 544 1016
rect 537 335 571 425
rect 580 561 614 606
rect 580 640 614 674
rect 580 708 614 742
rect 580 776 614 792
rect 580 966 614 982
rect 580 1016 614 1071
rect 607 335 623 369
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 650 88 666 122
rect 650 606 666 640
rect 650 640 716 674
rect 650 674 666 708
rect 650 708 716 742
rect 650 742 666 776
rect 657 227 673 261
rect 657 335 673 369
rect 700 88 716 122
rect 700 606 716 640
rect 700 674 716 708
rect 700 742 716 776
rect 707 -17 765 17
rect 707 527 765 561
rect 707 1071 765 1105
rect 752 561 786 606
rect 752 640 786 674
rect 752 708 786 742
rect 752 776 786 792
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 822 606 838 640
rect 822 640 888 674
rect 822 674 838 708
rect 822 708 888 742
rect 822 742 838 776
rect 872 606 888 640
rect 872 674 888 708
rect 872 742 888 776
rect 891 -17 949 17
rect 891 527 949 561
rect 891 1071 949 1105
rect 924 561 958 606
rect 924 640 958 674
rect 924 708 958 742
rect 924 776 958 792
rect 983 -17 1012 17
rect 983 527 1012 561
rect 983 1071 1012 1105
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 527 155 561
rect 121 1071 155 1105
rect 140 159 174 193
rect 140 910 174 944
rect 213 -17 247 17
rect 213 527 247 561
rect 213 1071 247 1105
rect 268 674 302 708
rect 305 -17 339 17
rect 305 527 339 561
rect 305 1071 339 1105
rect 311 88 345 122
rect 397 -17 431 17
rect 397 527 431 561
rect 397 1071 431 1105
rect 409 910 443 944
rect 489 -17 523 17
rect 489 527 523 561
rect 489 1071 523 1105
rect 494 159 528 193
rect 494 674 528 708
rect 581 -17 615 17
rect 581 527 615 561
rect 581 1071 615 1105
rect 623 335 657 369
rect 666 88 700 122
rect 666 674 700 708
rect 673 -17 707 17
rect 673 527 707 561
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 527 799 561
rect 765 1071 799 1105
rect 838 674 872 708
rect 857 -17 891 17
rect 857 527 891 561
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 527 983 561
rect 949 1071 983 1105
<< metal1 >>
rect 0 -48 1012 -17
rect 0 -17 29 17
rect 0 17 1012 48
rect 0 496 1012 527
rect 0 527 29 561
rect 0 561 1012 592
rect 0 1040 1012 1071
rect 0 1071 29 1105
rect 0 1105 1012 1136
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 128 147 186 159
rect 128 159 140 193
rect 128 193 186 205
rect 128 898 186 910
rect 128 910 140 944
rect 128 944 186 956
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 174 159 186 162
rect 174 162 494 190
rect 174 190 186 193
rect 174 910 186 913
rect 174 913 409 941
rect 174 941 186 944
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 256 662 314 674
rect 256 674 268 708
rect 256 708 314 720
rect 299 76 357 88
rect 299 88 311 122
rect 299 122 357 134
rect 302 674 314 677
rect 302 677 494 705
rect 302 705 314 708
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 345 88 357 91
rect 345 91 666 119
rect 345 119 357 122
rect 397 898 455 910
rect 397 910 409 913
rect 397 941 409 944
rect 397 944 455 956
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 443 910 455 944
rect 482 147 540 159
rect 482 159 494 162
rect 482 190 494 193
rect 482 193 540 205
rect 482 662 540 674
rect 482 674 494 677
rect 482 705 494 708
rect 482 708 540 720
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 528 159 540 193
rect 528 674 540 677
rect 528 677 666 705
rect 528 705 540 708
rect 611 323 669 335
rect 611 335 623 369
rect 611 369 669 381
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 626 119 666 122
rect 626 122 712 134
rect 626 134 654 323
rect 654 76 712 88
rect 654 88 666 91
rect 654 662 712 674
rect 654 674 666 677
rect 654 705 666 708
rect 654 708 712 720
rect 657 335 669 369
rect 700 88 712 122
rect 700 674 712 677
rect 700 677 838 705
rect 700 705 712 708
rect 707 -17 765 17
rect 707 527 765 561
rect 707 1071 765 1105
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 826 662 884 674
rect 826 674 838 677
rect 826 705 838 708
rect 826 708 884 720
rect 872 674 884 677
rect 872 677 912 705
rect 872 705 884 708
rect 891 -17 949 17
rect 891 527 949 561
rect 891 1071 949 1105
rect 983 -17 1012 17
rect 983 527 1012 561
rect 983 1071 1012 1105
<< labels >>
flabel locali s 537 898 571 932 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 184 335 218 369 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 451 335 485 369 0 FreeSans 200 0 0 0 C
port 4 nsew signal input
flabel locali s 537 335 571 369 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 54 227 88 261 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1012 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 1071 63 1105 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1012 1136 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1012 1088
string LEFclass CORE
string LEFsite utd_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1012 203 0 885 1012 1126
string MASKHINTS_PSDM 0 271 1012 817
string MASKHINTS_HVTP 0 250 1012 838
string MASKHINTS_NPC 0 195 1012 497 0 797 1012 893
<< end >>
