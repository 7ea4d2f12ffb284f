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
rect 171 63 201 147
rect 473 63 503 147
rect 613 53 643 158
rect 884 53 914 158
<< scpmoshvt >>
rect 85 297 115 497
rect 171 297 201 497
rect 257 297 287 497
rect 343 297 373 497
rect 429 297 459 497
rect 515 297 545 497
rect 613 355 643 439
rect 699 355 899 439
<< ndiff >>
rect 118 63 171 88
rect 118 88 126 122
rect 118 122 171 147
rect 160 88 171 122
rect 201 63 254 88
rect 201 88 212 122
rect 201 122 254 147
rect 246 88 254 122
rect 420 63 473 88
rect 420 88 428 122
rect 420 122 473 147
rect 462 88 473 122
rect 503 63 613 88
rect 503 88 556 122
rect 503 122 613 147
rect 548 53 613 63
rect 548 147 613 158
rect 590 88 613 122
rect 643 53 696 88
rect 643 88 654 122
rect 643 122 696 158
rect 688 88 696 122
rect 775 53 884 88
rect 775 88 783 122
rect 775 122 884 158
rect 817 88 884 122
rect 914 53 979 88
rect 914 88 937 122
rect 914 122 979 158
rect 971 88 979 122
<< pdiff >>
rect 32 297 85 312
rect 32 312 40 346
rect 32 346 85 380
rect 32 380 40 414
rect 32 414 85 448
rect 32 448 40 482
rect 32 482 85 497
rect 74 312 85 346
rect 74 380 85 414
rect 74 448 85 482
rect 115 297 171 312
rect 115 312 126 346
rect 115 346 171 380
rect 115 380 126 414
rect 115 414 171 448
rect 115 448 126 482
rect 115 482 171 497
rect 160 312 171 346
rect 160 380 171 414
rect 160 448 171 482
rect 201 297 257 312
rect 201 312 212 346
rect 201 346 257 380
rect 201 380 212 414
rect 201 414 257 448
rect 201 448 212 482
rect 201 482 257 497
rect 246 312 257 346
rect 246 380 257 414
rect 246 448 257 482
rect 287 297 343 312
rect 287 312 298 346
rect 287 346 343 380
rect 287 380 298 414
rect 287 414 343 448
rect 287 448 298 482
rect 287 482 343 497
rect 332 312 343 346
rect 332 380 343 414
rect 332 448 343 482
rect 373 297 429 312
rect 373 312 384 346
rect 373 346 429 380
rect 373 380 384 414
rect 373 414 429 448
rect 373 448 384 482
rect 373 482 429 497
rect 418 312 429 346
rect 418 380 429 414
rect 418 448 429 482
rect 459 297 515 312
rect 459 312 470 346
rect 459 346 515 380
rect 459 380 470 414
rect 459 414 515 448
rect 459 448 470 482
rect 459 482 515 497
rect 504 312 515 346
rect 504 380 515 414
rect 504 448 515 482
rect 545 297 598 312
rect 545 312 556 346
rect 545 346 598 355
rect 545 355 613 380
rect 545 380 556 414
rect 545 414 613 439
rect 545 439 598 448
rect 545 448 556 482
rect 545 482 598 497
rect 590 312 598 346
rect 590 380 613 414
rect 590 448 598 482
rect 643 355 699 380
rect 643 380 654 414
rect 643 414 699 439
rect 688 380 699 414
rect 899 355 952 380
rect 899 380 910 414
rect 899 414 952 439
rect 944 380 952 414
<< ndiffc >>
rect 126 88 160 122
rect 212 88 246 122
rect 428 88 462 122
rect 556 88 590 122
rect 654 88 688 122
rect 783 88 817 122
rect 937 88 971 122
<< pdiffc >>
rect 40 312 74 346
rect 40 380 74 414
rect 40 448 74 482
rect 126 312 160 346
rect 126 380 160 414
rect 126 448 160 482
rect 212 312 246 346
rect 212 380 246 414
rect 212 448 246 482
rect 298 312 332 346
rect 298 380 332 414
rect 298 448 332 482
rect 384 312 418 346
rect 384 380 418 414
rect 384 448 418 482
rect 470 312 504 346
rect 470 380 504 414
rect 470 448 504 482
rect 556 312 590 346
rect 556 380 590 414
rect 556 448 590 482
rect 654 380 688 414
rect 910 380 944 414
<< poly >>
rect 85 176 545 196
rect 85 196 255 206
rect 85 206 115 297
rect 85 497 115 523
rect 171 37 201 63
rect 171 147 201 176
rect 171 206 201 297
rect 171 497 201 523
rect 245 206 255 230
rect 245 230 299 246
rect 257 246 287 297
rect 257 497 287 523
rect 289 196 545 206
rect 289 206 299 230
rect 343 206 373 297
rect 343 497 373 523
rect 429 206 459 297
rect 429 497 459 523
rect 473 37 503 63
rect 473 147 503 176
rect 515 206 545 297
rect 515 497 545 523
rect 601 180 655 196
rect 601 196 611 230
rect 601 230 655 246
rect 613 27 643 53
rect 613 158 643 180
rect 613 246 643 355
rect 613 439 643 465
rect 645 196 655 230
rect 699 288 899 355
rect 699 439 899 465
rect 772 180 826 196
rect 772 196 782 230
rect 772 230 826 288
rect 816 196 826 230
rect 872 180 926 196
rect 872 196 882 230
rect 872 230 926 246
rect 884 27 914 53
rect 884 158 914 180
rect 916 196 926 230
<< polycont >>
rect 255 196 289 230
rect 611 196 645 230
rect 782 196 816 230
rect 882 196 916 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 40 296 74 312
rect 40 346 74 380
rect 40 414 74 448
rect 40 482 74 527
rect 63 -17 121 17
rect 63 527 121 561
rect 110 88 126 122
rect 110 312 126 346
rect 110 346 176 380
rect 110 380 126 414
rect 110 414 176 448
rect 110 448 126 482
rect 126 122 160 312
rect 155 -17 213 17
rect 155 527 213 561
rect 160 88 176 122
rect 160 312 176 346
rect 160 380 176 414
rect 160 448 176 482
rect 212 17 246 88
rect 212 122 246 138
rect 212 296 246 312
rect 212 346 246 380
rect 212 414 246 448
rect 212 482 246 527
rect 239 196 255 230
rect 247 -17 305 17
rect 247 527 305 561
rect 282 312 298 346
rect 282 346 348 380
rect 282 380 298 414
rect 282 414 348 448
rect 282 448 298 482
rect 289 196 305 230
rect 332 312 348 346
rect 332 380 348 414
rect 332 448 348 482
rect 339 -17 397 17
rect 339 527 397 561
rect 384 296 418 312
rect 384 346 418 380
rect 384 414 418 448
rect 384 482 418 527
rect 412 88 428 122
rect 431 -17 489 17
rect 431 527 489 561
rect 454 312 470 346
rect 454 346 520 380
rect 454 380 470 414
rect 454 414 520 448
rect 454 448 470 482
rect 462 88 478 122
rect 504 312 520 346
rect 504 380 520 414
rect 504 448 520 482
rect 523 -17 581 17
rect 523 527 581 561
rect 540 88 556 122
rect 556 296 590 312
rect 556 346 590 380
rect 556 414 590 448
rect 556 482 590 527
rect 590 88 606 122
rect 595 196 611 230
rect 615 -17 673 17
rect 615 527 673 561
rect 638 380 654 414
rect 645 196 661 230
rect 654 17 688 88
rect 654 122 688 138
rect 654 320 688 380
rect 688 380 704 414
rect 707 -17 765 17
rect 707 527 765 561
rect 766 196 782 230
rect 767 88 783 122
rect 782 230 816 380
rect 799 -17 857 17
rect 799 527 857 561
rect 816 196 832 230
rect 817 88 833 122
rect 866 208 882 230
rect 891 -17 949 17
rect 891 527 949 561
rect 910 364 944 380
rect 910 414 944 527
rect 916 196 932 230
rect 921 88 937 122
rect 971 88 987 122
rect 983 -17 1012 17
rect 983 527 1012 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 126 380 160 414
rect 213 -17 247 17
rect 213 527 247 561
rect 255 196 289 230
rect 298 380 332 414
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 428 88 462 122
rect 470 380 504 414
rect 489 -17 523 17
rect 489 527 523 561
rect 556 88 590 122
rect 581 -17 615 17
rect 581 527 615 561
rect 654 286 688 320
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 782 380 816 414
rect 783 88 817 122
rect 857 -17 891 17
rect 857 527 891 561
rect 866 174 900 208
rect 937 88 971 122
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
rect 114 368 172 380
rect 114 380 126 414
rect 114 414 172 426
rect 155 -17 213 17
rect 155 527 213 561
rect 160 380 172 383
rect 160 383 298 411
rect 160 411 172 414
rect 243 184 301 196
rect 243 196 255 230
rect 243 230 301 242
rect 247 -17 305 17
rect 247 527 305 561
rect 258 242 286 289
rect 258 289 654 317
rect 286 368 344 380
rect 286 380 298 383
rect 286 411 298 414
rect 286 414 344 426
rect 289 196 301 230
rect 332 380 344 383
rect 332 383 470 411
rect 332 411 344 414
rect 339 -17 397 17
rect 339 527 397 561
rect 416 76 474 88
rect 416 88 428 122
rect 416 122 474 134
rect 431 -17 489 17
rect 431 134 459 177
rect 431 177 866 205
rect 431 527 489 561
rect 458 368 516 380
rect 458 380 470 383
rect 458 411 470 414
rect 458 414 516 426
rect 462 88 474 122
rect 504 380 516 383
rect 504 383 782 411
rect 504 411 516 414
rect 523 -17 581 17
rect 523 527 581 561
rect 544 76 602 88
rect 544 88 556 122
rect 544 122 602 134
rect 590 88 602 91
rect 590 91 783 119
rect 590 119 602 122
rect 615 -17 673 17
rect 615 527 673 561
rect 642 274 700 286
rect 642 286 654 289
rect 642 317 654 320
rect 642 320 700 332
rect 688 286 700 289
rect 688 289 968 317
rect 688 317 700 320
rect 707 -17 765 17
rect 707 527 765 561
rect 770 368 828 380
rect 770 380 782 383
rect 770 411 782 414
rect 770 414 828 426
rect 771 76 829 88
rect 771 88 783 91
rect 771 119 783 122
rect 771 122 829 134
rect 799 -17 857 17
rect 799 527 857 561
rect 816 380 828 414
rect 817 88 829 122
rect 854 162 912 174
rect 854 174 866 177
rect 854 205 866 208
rect 854 208 912 220
rect 891 -17 949 17
rect 891 527 949 561
rect 900 174 912 208
rect 925 76 983 88
rect 925 88 937 122
rect 925 122 983 134
rect 940 134 968 289
rect 971 88 983 122
rect 983 -17 1012 17
rect 983 527 1012 561
<< labels >>
flabel locali s 611 196 645 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 882 196 916 230 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 126 174 160 208 0 FreeSans 200 0 0 0 Z
port 3 nsew signal output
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
