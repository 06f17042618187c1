magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 866 827
<< scpmos >>
rect 89 413 119 675
rect 175 413 205 675
rect 365 379 395 709
rect 451 379 481 709
rect 537 379 567 709
rect 623 379 653 709
rect 709 379 739 709
<< nmoslvt >>
rect 89 74 119 167
rect 89 921 119 1014
rect 175 74 205 167
rect 175 921 205 1014
rect 365 74 395 167
rect 365 921 395 1014
rect 451 74 481 167
rect 451 921 481 1014
rect 537 74 567 167
rect 537 921 567 1014
rect 623 74 653 167
rect 623 921 653 1014
rect 709 74 739 167
rect 709 921 739 1014
<< ndiff >>
rect 36 74 89 103
rect 36 103 44 137
rect 36 137 89 167
rect 36 921 89 951
rect 36 951 44 985
rect 36 985 89 1014
rect 78 103 89 137
rect 78 951 89 985
rect 119 74 175 103
rect 119 103 130 137
rect 119 137 175 167
rect 119 921 175 951
rect 119 951 130 985
rect 119 985 175 1014
rect 164 103 175 137
rect 164 951 175 985
rect 205 74 258 103
rect 205 103 216 137
rect 205 137 258 167
rect 205 921 258 951
rect 205 951 216 985
rect 205 985 258 1014
rect 250 103 258 137
rect 250 951 258 985
rect 312 74 365 103
rect 312 103 320 137
rect 312 137 365 167
rect 312 921 365 951
rect 312 951 320 985
rect 312 985 365 1014
rect 354 103 365 137
rect 354 951 365 985
rect 395 74 451 103
rect 395 103 406 137
rect 395 137 451 167
rect 395 921 451 951
rect 395 951 406 985
rect 395 985 451 1014
rect 440 103 451 137
rect 440 951 451 985
rect 481 74 537 103
rect 481 103 492 137
rect 481 137 537 167
rect 481 921 537 951
rect 481 951 492 985
rect 481 985 537 1014
rect 526 103 537 137
rect 526 951 537 985
rect 567 74 623 103
rect 567 103 578 137
rect 567 137 623 167
rect 567 921 623 951
rect 567 951 578 985
rect 567 985 623 1014
rect 612 103 623 137
rect 612 951 623 985
rect 653 74 709 103
rect 653 103 664 137
rect 653 137 709 167
rect 653 921 709 951
rect 653 951 664 985
rect 653 985 709 1014
rect 698 103 709 137
rect 698 951 709 985
rect 739 74 792 103
rect 739 103 750 137
rect 739 137 792 167
rect 739 921 792 951
rect 739 951 750 985
rect 739 985 792 1014
rect 784 103 792 137
rect 784 951 792 985
<< pdiff >>
rect 36 413 89 425
rect 36 425 44 459
rect 36 459 89 493
rect 36 493 44 527
rect 36 527 89 561
rect 36 561 44 595
rect 36 595 89 629
rect 36 629 44 663
rect 36 663 89 675
rect 78 425 89 459
rect 78 493 89 527
rect 78 561 89 595
rect 78 629 89 663
rect 119 413 175 425
rect 119 425 130 459
rect 119 459 175 493
rect 119 493 130 527
rect 119 527 175 561
rect 119 561 130 595
rect 119 595 175 629
rect 119 629 130 663
rect 119 663 175 675
rect 164 425 175 459
rect 164 493 175 527
rect 164 561 175 595
rect 164 629 175 663
rect 205 413 258 425
rect 205 425 216 459
rect 205 459 258 493
rect 205 493 216 527
rect 205 527 258 561
rect 205 561 216 595
rect 205 595 258 629
rect 205 629 216 663
rect 205 663 258 675
rect 250 425 258 459
rect 250 493 258 527
rect 250 561 258 595
rect 250 629 258 663
rect 312 379 365 391
rect 312 391 320 425
rect 312 425 365 459
rect 312 459 320 493
rect 312 493 365 527
rect 312 527 320 561
rect 312 561 365 595
rect 312 595 320 629
rect 312 629 365 663
rect 312 663 320 697
rect 312 697 365 709
rect 354 391 365 425
rect 354 459 365 493
rect 354 527 365 561
rect 354 595 365 629
rect 354 663 365 697
rect 395 379 451 391
rect 395 391 406 425
rect 395 425 451 459
rect 395 459 406 493
rect 395 493 451 527
rect 395 527 406 561
rect 395 561 451 595
rect 395 595 406 629
rect 395 629 451 663
rect 395 663 406 697
rect 395 697 451 709
rect 440 391 451 425
rect 440 459 451 493
rect 440 527 451 561
rect 440 595 451 629
rect 440 663 451 697
rect 481 379 537 391
rect 481 391 492 425
rect 481 425 537 459
rect 481 459 492 493
rect 481 493 537 527
rect 481 527 492 561
rect 481 561 537 595
rect 481 595 492 629
rect 481 629 537 663
rect 481 663 492 697
rect 481 697 537 709
rect 526 391 537 425
rect 526 459 537 493
rect 526 527 537 561
rect 526 595 537 629
rect 526 663 537 697
rect 567 379 623 391
rect 567 391 578 425
rect 567 425 623 459
rect 567 459 578 493
rect 567 493 623 527
rect 567 527 578 561
rect 567 561 623 595
rect 567 595 578 629
rect 567 629 623 663
rect 567 663 578 697
rect 567 697 623 709
rect 612 391 623 425
rect 612 459 623 493
rect 612 527 623 561
rect 612 595 623 629
rect 612 663 623 697
rect 653 379 709 391
rect 653 391 664 425
rect 653 425 709 459
rect 653 459 664 493
rect 653 493 709 527
rect 653 527 664 561
rect 653 561 709 595
rect 653 595 664 629
rect 653 629 709 663
rect 653 663 664 697
rect 653 697 709 709
rect 698 391 709 425
rect 698 459 709 493
rect 698 527 709 561
rect 698 595 709 629
rect 698 663 709 697
rect 739 379 792 391
rect 739 391 750 425
rect 739 425 792 459
rect 739 459 750 493
rect 739 493 792 527
rect 739 527 750 561
rect 739 561 792 595
rect 739 595 750 629
rect 739 629 792 663
rect 739 663 750 697
rect 739 697 792 709
rect 784 391 792 425
rect 784 459 792 493
rect 784 527 792 561
rect 784 595 792 629
rect 784 663 792 697
<< ndiffc >>
rect 44 103 78 137
rect 44 951 78 985
rect 130 103 164 137
rect 130 951 164 985
rect 216 103 250 137
rect 216 951 250 985
rect 320 103 354 137
rect 320 951 354 985
rect 406 103 440 137
rect 406 951 440 985
rect 492 103 526 137
rect 492 951 526 985
rect 578 103 612 137
rect 578 951 612 985
rect 664 103 698 137
rect 664 951 698 985
rect 750 103 784 137
rect 750 951 784 985
<< pdiffc >>
rect 44 425 78 459
rect 44 493 78 527
rect 44 561 78 595
rect 44 629 78 663
rect 130 425 164 459
rect 130 493 164 527
rect 130 561 164 595
rect 130 629 164 663
rect 216 425 250 459
rect 216 493 250 527
rect 216 561 250 595
rect 216 629 250 663
rect 320 391 354 425
rect 320 459 354 493
rect 320 527 354 561
rect 320 595 354 629
rect 320 663 354 697
rect 406 391 440 425
rect 406 459 440 493
rect 406 527 440 561
rect 406 595 440 629
rect 406 663 440 697
rect 492 391 526 425
rect 492 459 526 493
rect 492 527 526 561
rect 492 595 526 629
rect 492 663 526 697
rect 578 391 612 425
rect 578 459 612 493
rect 578 527 612 561
rect 578 595 612 629
rect 578 663 612 697
rect 664 391 698 425
rect 664 459 698 493
rect 664 527 698 561
rect 664 595 698 629
rect 664 663 698 697
rect 750 391 784 425
rect 750 459 784 493
rect 750 527 784 561
rect 750 595 784 629
rect 750 663 784 697
<< poly >>
rect 34 199 217 215
rect 34 215 44 249
rect 34 249 217 265
rect 77 823 217 889
rect 78 215 217 249
rect 89 48 119 74
rect 89 167 119 199
rect 89 265 119 413
rect 89 675 119 823
rect 89 889 119 921
rect 89 1014 119 1040
rect 175 48 205 74
rect 175 167 205 199
rect 175 265 205 413
rect 175 675 205 823
rect 175 889 205 921
rect 175 1014 205 1040
rect 353 199 751 215
rect 353 215 363 249
rect 353 249 751 265
rect 365 48 395 74
rect 365 167 395 199
rect 365 265 395 379
rect 365 709 395 921
rect 365 1014 395 1040
rect 397 215 449 249
rect 451 48 481 74
rect 451 167 481 199
rect 451 265 481 379
rect 451 709 481 921
rect 451 1014 481 1040
rect 483 215 535 249
rect 537 48 567 74
rect 537 167 567 199
rect 537 265 567 379
rect 537 709 567 921
rect 537 1014 567 1040
rect 569 215 621 249
rect 623 48 653 74
rect 623 167 653 199
rect 623 265 653 379
rect 623 709 653 921
rect 623 1014 653 1040
rect 655 215 707 249
rect 709 48 739 74
rect 709 167 739 199
rect 709 265 739 379
rect 709 709 739 921
rect 709 1014 739 1040
rect 741 215 751 249
<< polycont >>
rect 44 215 78 249
rect 363 215 397 249
rect 449 215 483 249
rect 535 215 569 249
rect 621 215 655 249
rect 707 215 741 249
<< locali >>
rect 0 -17 29 17
rect 0 527 41 561
rect 0 1071 29 1105
rect 28 215 44 249
rect 28 249 94 265
rect 44 17 78 103
rect 44 137 78 153
rect 44 409 78 425
rect 44 459 78 493
rect 44 595 78 629
rect 44 663 78 679
rect 44 935 78 951
rect 44 985 78 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 75 527 96 561
rect 78 215 94 249
rect 130 87 164 103
rect 130 137 164 215
rect 130 215 363 249
rect 130 249 757 265
rect 130 265 164 425
rect 130 459 164 493
rect 130 527 164 561
rect 130 595 164 629
rect 130 663 164 951
rect 130 985 164 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 198 527 232 561
rect 216 17 250 103
rect 216 137 250 153
rect 216 409 250 425
rect 216 459 250 493
rect 216 595 250 629
rect 216 663 250 679
rect 216 935 250 951
rect 216 985 250 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 266 527 304 561
rect 320 17 354 103
rect 320 137 354 153
rect 320 375 354 391
rect 320 425 354 459
rect 320 493 354 527
rect 320 561 354 595
rect 320 629 354 663
rect 320 697 354 713
rect 320 935 354 951
rect 320 985 354 1071
rect 339 -17 397 17
rect 339 1071 397 1105
rect 354 527 372 561
rect 397 215 449 249
rect 406 87 440 103
rect 406 137 440 153
rect 406 299 440 301
rect 406 335 440 391
rect 406 425 440 459
rect 406 493 440 527
rect 406 561 440 595
rect 406 629 440 663
rect 406 697 440 753
rect 406 787 440 789
rect 406 935 440 951
rect 406 985 440 1001
rect 431 -17 489 17
rect 431 1071 489 1105
rect 474 527 492 561
rect 483 215 535 249
rect 492 17 526 103
rect 492 137 526 153
rect 492 375 526 391
rect 492 425 526 459
rect 492 493 526 527
rect 492 561 526 595
rect 492 629 526 663
rect 492 697 526 713
rect 492 935 526 951
rect 492 985 526 1071
rect 523 -17 581 17
rect 523 1071 581 1105
rect 526 527 544 561
rect 569 215 621 249
rect 578 87 612 103
rect 578 137 612 153
rect 578 299 612 301
rect 578 335 612 357
rect 578 357 615 391
rect 578 425 612 459
rect 578 493 612 527
rect 578 561 612 595
rect 578 629 612 663
rect 578 697 612 753
rect 578 787 612 789
rect 578 935 612 951
rect 578 985 612 1001
rect 615 -17 673 17
rect 615 1071 673 1105
rect 646 527 664 561
rect 655 215 707 249
rect 664 17 698 103
rect 664 137 698 153
rect 664 375 698 391
rect 664 425 698 459
rect 664 493 698 527
rect 664 561 698 595
rect 664 629 698 663
rect 664 697 698 713
rect 664 935 698 951
rect 664 985 698 1071
rect 698 527 716 561
rect 707 -17 765 17
rect 707 1071 765 1105
rect 741 215 757 249
rect 750 87 784 103
rect 750 137 784 153
rect 750 299 784 301
rect 750 335 784 391
rect 750 425 784 459
rect 750 493 784 527
rect 750 561 784 595
rect 750 629 784 663
rect 750 697 784 753
rect 750 787 784 789
rect 750 935 784 951
rect 750 985 784 1001
rect 799 -17 828 17
rect 799 1071 828 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 41 527 75 561
rect 44 103 78 137
rect 44 951 78 985
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 216 103 250 137
rect 216 951 250 985
rect 232 527 266 561
rect 304 527 338 561
rect 305 -17 339 17
rect 305 1071 339 1105
rect 320 103 354 137
rect 320 951 354 985
rect 397 -17 431 17
rect 397 1071 431 1105
rect 406 103 440 137
rect 406 301 440 335
rect 406 753 440 787
rect 406 951 440 985
rect 489 -17 523 17
rect 489 1071 523 1105
rect 492 103 526 137
rect 492 527 526 561
rect 492 951 526 985
rect 578 103 612 137
rect 578 301 612 335
rect 578 753 612 787
rect 578 951 612 985
rect 581 -17 615 17
rect 581 1071 615 1105
rect 664 103 698 137
rect 664 527 698 561
rect 664 951 698 985
rect 673 -17 707 17
rect 673 1071 707 1105
rect 750 103 784 137
rect 750 301 784 335
rect 750 753 784 787
rect 750 951 784 985
rect 765 -17 799 17
rect 765 1071 799 1105
<< metal1 >>
rect 0 -48 828 -17
rect 0 -17 29 17
rect 0 17 828 48
rect 0 496 828 527
rect 0 527 41 561
rect 0 561 828 592
rect 0 1040 828 1071
rect 0 1071 29 1105
rect 0 1105 828 1136
rect 38 48 84 103
rect 38 103 44 137
rect 38 137 84 149
rect 38 939 84 951
rect 38 951 44 985
rect 38 985 84 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 75 527 232 561
rect 78 103 84 137
rect 78 951 84 985
rect 155 -17 213 17
rect 155 1071 213 1105
rect 210 48 256 103
rect 210 103 216 137
rect 210 137 256 149
rect 210 939 256 951
rect 210 951 216 985
rect 210 985 256 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 250 103 256 137
rect 250 951 256 985
rect 266 527 304 561
rect 314 48 360 103
rect 314 103 320 137
rect 314 137 360 149
rect 314 939 360 951
rect 314 951 320 985
rect 314 985 360 1040
rect 338 527 492 561
rect 339 -17 397 17
rect 339 1071 397 1105
rect 354 103 360 137
rect 354 951 360 985
rect 394 295 796 301
rect 394 301 406 335
rect 394 335 796 341
rect 394 747 796 753
rect 394 753 406 787
rect 394 787 796 793
rect 400 91 446 103
rect 400 103 406 137
rect 400 137 446 295
rect 400 793 446 951
rect 400 951 406 985
rect 400 985 446 997
rect 431 -17 489 17
rect 431 1071 489 1105
rect 440 103 446 137
rect 440 301 578 335
rect 440 753 578 787
rect 440 951 446 985
rect 486 48 532 103
rect 486 103 492 137
rect 486 137 532 149
rect 486 939 532 951
rect 486 951 492 985
rect 486 985 532 1040
rect 523 -17 581 17
rect 523 1071 581 1105
rect 526 103 532 137
rect 526 527 664 561
rect 526 951 532 985
rect 572 91 618 103
rect 572 103 578 137
rect 572 137 618 295
rect 572 793 618 951
rect 572 951 578 985
rect 572 985 618 997
rect 612 103 618 137
rect 612 301 750 335
rect 612 753 750 787
rect 612 951 618 985
rect 615 -17 673 17
rect 615 1071 673 1105
rect 658 48 704 103
rect 658 103 664 137
rect 658 137 704 149
rect 658 939 704 951
rect 658 951 664 985
rect 658 985 704 1040
rect 698 103 704 137
rect 698 527 828 561
rect 698 951 704 985
rect 707 -17 765 17
rect 707 1071 765 1105
rect 744 91 790 103
rect 744 103 750 137
rect 744 137 790 295
rect 744 793 790 951
rect 744 951 750 985
rect 744 985 790 997
rect 784 103 790 137
rect 784 301 796 335
rect 784 753 796 787
rect 784 951 790 985
rect 799 -17 828 17
rect 799 1071 828 1105
<< labels >>
rlabel metal1 s 0 -48 828 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 828 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 828 592 0 VPWR
port 5 nsew
rlabel nwell s 29 527 63 561 0 VPB
port 4 nsew
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew
rlabel locali s 29 221 63 255 0 A
port 1 nsew
rlabel locali s 581 357 615 391 0 X
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 828 1088
string MASKHINTS_LVTN 0 38 828 203 0 885 828 1050
string MASKHINTS_NPC 0 195 828 269
string MASKHINTS_NSDM 0 -38 828 203 0 885 828 1126
string MASKHINTS_PSDM 0 271 828 817
string MASKHINTS_STDCELL 0 0 828 1088
<< end >>
