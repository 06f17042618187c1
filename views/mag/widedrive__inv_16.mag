magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 1050 827
<< scpmos >>
rect 104 379 134 709
rect 190 379 220 709
rect 276 379 306 709
rect 362 379 392 709
rect 448 379 478 709
rect 534 379 564 709
rect 620 379 650 709
rect 706 379 736 709
rect 792 379 822 709
rect 878 379 908 709
<< nmoslvt >>
rect 104 74 134 167
rect 104 921 134 1014
rect 190 74 220 167
rect 190 921 220 1014
rect 276 74 306 167
rect 276 921 306 1014
rect 362 74 392 167
rect 362 921 392 1014
rect 448 74 478 167
rect 448 921 478 1014
rect 534 74 564 167
rect 534 921 564 1014
rect 620 74 650 167
rect 620 921 650 1014
rect 706 74 736 167
rect 706 921 736 1014
rect 792 74 822 167
rect 792 921 822 1014
rect 878 74 908 167
rect 878 921 908 1014
<< ndiff >>
rect 51 74 104 103
rect 51 103 59 137
rect 51 137 104 167
rect 51 921 104 951
rect 51 951 59 985
rect 51 985 104 1014
rect 93 103 104 137
rect 93 951 104 985
rect 134 74 190 103
rect 134 103 145 137
rect 134 137 190 167
rect 134 921 190 951
rect 134 951 145 985
rect 134 985 190 1014
rect 179 103 190 137
rect 179 951 190 985
rect 220 74 276 103
rect 220 103 231 137
rect 220 137 276 167
rect 220 921 276 951
rect 220 951 231 985
rect 220 985 276 1014
rect 265 103 276 137
rect 265 951 276 985
rect 306 74 362 103
rect 306 103 317 137
rect 306 137 362 167
rect 306 921 362 951
rect 306 951 317 985
rect 306 985 362 1014
rect 351 103 362 137
rect 351 951 362 985
rect 392 74 448 103
rect 392 103 403 137
rect 392 137 448 167
rect 392 921 448 951
rect 392 951 403 985
rect 392 985 448 1014
rect 437 103 448 137
rect 437 951 448 985
rect 478 74 534 103
rect 478 103 489 137
rect 478 137 534 167
rect 478 921 534 951
rect 478 951 489 985
rect 478 985 534 1014
rect 523 103 534 137
rect 523 951 534 985
rect 564 74 620 103
rect 564 103 575 137
rect 564 137 620 167
rect 564 921 620 951
rect 564 951 575 985
rect 564 985 620 1014
rect 609 103 620 137
rect 609 951 620 985
rect 650 74 706 103
rect 650 103 661 137
rect 650 137 706 167
rect 650 921 706 951
rect 650 951 661 985
rect 650 985 706 1014
rect 695 103 706 137
rect 695 951 706 985
rect 736 74 792 103
rect 736 103 747 137
rect 736 137 792 167
rect 736 921 792 951
rect 736 951 747 985
rect 736 985 792 1014
rect 781 103 792 137
rect 781 951 792 985
rect 822 74 878 103
rect 822 103 833 137
rect 822 137 878 167
rect 822 921 878 951
rect 822 951 833 985
rect 822 985 878 1014
rect 867 103 878 137
rect 867 951 878 985
rect 908 74 961 103
rect 908 103 919 137
rect 908 137 961 167
rect 908 921 961 951
rect 908 951 919 985
rect 908 985 961 1014
rect 953 103 961 137
rect 953 951 961 985
<< pdiff >>
rect 51 379 104 391
rect 51 391 59 425
rect 51 425 104 459
rect 51 459 59 493
rect 51 493 104 527
rect 51 527 59 561
rect 51 561 104 595
rect 51 595 59 629
rect 51 629 104 663
rect 51 663 59 697
rect 51 697 104 709
rect 93 391 104 425
rect 93 459 104 493
rect 93 527 104 561
rect 93 595 104 629
rect 93 663 104 697
rect 134 379 190 391
rect 134 391 145 425
rect 134 425 190 459
rect 134 459 145 493
rect 134 493 190 527
rect 134 527 145 561
rect 134 561 190 595
rect 134 595 145 629
rect 134 629 190 663
rect 134 663 145 697
rect 134 697 190 709
rect 179 391 190 425
rect 179 459 190 493
rect 179 527 190 561
rect 179 595 190 629
rect 179 663 190 697
rect 220 379 276 391
rect 220 391 231 425
rect 220 425 276 459
rect 220 459 231 493
rect 220 493 276 527
rect 220 527 231 561
rect 220 561 276 595
rect 220 595 231 629
rect 220 629 276 663
rect 220 663 231 697
rect 220 697 276 709
rect 265 391 276 425
rect 265 459 276 493
rect 265 527 276 561
rect 265 595 276 629
rect 265 663 276 697
rect 306 379 362 391
rect 306 391 317 425
rect 306 425 362 459
rect 306 459 317 493
rect 306 493 362 527
rect 306 527 317 561
rect 306 561 362 595
rect 306 595 317 629
rect 306 629 362 663
rect 306 663 317 697
rect 306 697 362 709
rect 351 391 362 425
rect 351 459 362 493
rect 351 527 362 561
rect 351 595 362 629
rect 351 663 362 697
rect 392 379 448 391
rect 392 391 403 425
rect 392 425 448 459
rect 392 459 403 493
rect 392 493 448 527
rect 392 527 403 561
rect 392 561 448 595
rect 392 595 403 629
rect 392 629 448 663
rect 392 663 403 697
rect 392 697 448 709
rect 437 391 448 425
rect 437 459 448 493
rect 437 527 448 561
rect 437 595 448 629
rect 437 663 448 697
rect 478 379 534 391
rect 478 391 489 425
rect 478 425 534 459
rect 478 459 489 493
rect 478 493 534 527
rect 478 527 489 561
rect 478 561 534 595
rect 478 595 489 629
rect 478 629 534 663
rect 478 663 489 697
rect 478 697 534 709
rect 523 391 534 425
rect 523 459 534 493
rect 523 527 534 561
rect 523 595 534 629
rect 523 663 534 697
rect 564 379 620 391
rect 564 391 575 425
rect 564 425 620 459
rect 564 459 575 493
rect 564 493 620 527
rect 564 527 575 561
rect 564 561 620 595
rect 564 595 575 629
rect 564 629 620 663
rect 564 663 575 697
rect 564 697 620 709
rect 609 391 620 425
rect 609 459 620 493
rect 609 527 620 561
rect 609 595 620 629
rect 609 663 620 697
rect 650 379 706 391
rect 650 391 661 425
rect 650 425 706 459
rect 650 459 661 493
rect 650 493 706 527
rect 650 527 661 561
rect 650 561 706 595
rect 650 595 661 629
rect 650 629 706 663
rect 650 663 661 697
rect 650 697 706 709
rect 695 391 706 425
rect 695 459 706 493
rect 695 527 706 561
rect 695 595 706 629
rect 695 663 706 697
rect 736 379 792 391
rect 736 391 747 425
rect 736 425 792 459
rect 736 459 747 493
rect 736 493 792 527
rect 736 527 747 561
rect 736 561 792 595
rect 736 595 747 629
rect 736 629 792 663
rect 736 663 747 697
rect 736 697 792 709
rect 781 391 792 425
rect 781 459 792 493
rect 781 527 792 561
rect 781 595 792 629
rect 781 663 792 697
rect 822 379 878 391
rect 822 391 833 425
rect 822 425 878 459
rect 822 459 833 493
rect 822 493 878 527
rect 822 527 833 561
rect 822 561 878 595
rect 822 595 833 629
rect 822 629 878 663
rect 822 663 833 697
rect 822 697 878 709
rect 867 391 878 425
rect 867 459 878 493
rect 867 527 878 561
rect 867 595 878 629
rect 867 663 878 697
rect 908 379 961 391
rect 908 391 919 425
rect 908 425 961 459
rect 908 459 919 493
rect 908 493 961 527
rect 908 527 919 561
rect 908 561 961 595
rect 908 595 919 629
rect 908 629 961 663
rect 908 663 919 697
rect 908 697 961 709
rect 953 391 961 425
rect 953 459 961 493
rect 953 527 961 561
rect 953 595 961 629
rect 953 663 961 697
<< ndiffc >>
rect 59 103 93 137
rect 59 951 93 985
rect 145 103 179 137
rect 145 951 179 985
rect 231 103 265 137
rect 231 951 265 985
rect 317 103 351 137
rect 317 951 351 985
rect 403 103 437 137
rect 403 951 437 985
rect 489 103 523 137
rect 489 951 523 985
rect 575 103 609 137
rect 575 951 609 985
rect 661 103 695 137
rect 661 951 695 985
rect 747 103 781 137
rect 747 951 781 985
rect 833 103 867 137
rect 833 951 867 985
rect 919 103 953 137
rect 919 951 953 985
<< pdiffc >>
rect 59 391 93 425
rect 59 459 93 493
rect 59 527 93 561
rect 59 595 93 629
rect 59 663 93 697
rect 145 391 179 425
rect 145 459 179 493
rect 145 527 179 561
rect 145 595 179 629
rect 145 663 179 697
rect 231 391 265 425
rect 231 459 265 493
rect 231 527 265 561
rect 231 595 265 629
rect 231 663 265 697
rect 317 391 351 425
rect 317 459 351 493
rect 317 527 351 561
rect 317 595 351 629
rect 317 663 351 697
rect 403 391 437 425
rect 403 459 437 493
rect 403 527 437 561
rect 403 595 437 629
rect 403 663 437 697
rect 489 391 523 425
rect 489 459 523 493
rect 489 527 523 561
rect 489 595 523 629
rect 489 663 523 697
rect 575 391 609 425
rect 575 459 609 493
rect 575 527 609 561
rect 575 595 609 629
rect 575 663 609 697
rect 661 391 695 425
rect 661 459 695 493
rect 661 527 695 561
rect 661 595 695 629
rect 661 663 695 697
rect 747 391 781 425
rect 747 459 781 493
rect 747 527 781 561
rect 747 595 781 629
rect 747 663 781 697
rect 833 391 867 425
rect 833 459 867 493
rect 833 527 867 561
rect 833 595 867 629
rect 833 663 867 697
rect 919 391 953 425
rect 919 459 953 493
rect 919 527 953 561
rect 919 595 953 629
rect 919 663 953 697
<< poly >>
rect 92 199 920 215
rect 92 215 102 249
rect 92 249 920 265
rect 104 48 134 74
rect 104 167 134 199
rect 104 265 134 379
rect 104 709 134 921
rect 104 1014 134 1040
rect 136 215 188 249
rect 190 48 220 74
rect 190 167 220 199
rect 190 265 220 379
rect 190 709 220 921
rect 190 1014 220 1040
rect 222 215 274 249
rect 276 48 306 74
rect 276 167 306 199
rect 276 265 306 379
rect 276 709 306 921
rect 276 1014 306 1040
rect 308 215 360 249
rect 362 48 392 74
rect 362 167 392 199
rect 362 265 392 379
rect 362 709 392 921
rect 362 1014 392 1040
rect 394 215 446 249
rect 448 48 478 74
rect 448 167 478 199
rect 448 265 478 379
rect 448 709 478 921
rect 448 1014 478 1040
rect 480 215 532 249
rect 534 48 564 74
rect 534 167 564 199
rect 534 265 564 379
rect 534 709 564 921
rect 534 1014 564 1040
rect 566 215 618 249
rect 620 48 650 74
rect 620 167 650 199
rect 620 265 650 379
rect 620 709 650 921
rect 620 1014 650 1040
rect 652 215 704 249
rect 706 48 736 74
rect 706 167 736 199
rect 706 265 736 379
rect 706 709 736 921
rect 706 1014 736 1040
rect 738 215 790 249
rect 792 48 822 74
rect 792 167 822 199
rect 792 265 822 379
rect 792 709 822 921
rect 792 1014 822 1040
rect 824 215 876 249
rect 878 48 908 74
rect 878 167 908 199
rect 878 265 908 379
rect 878 709 908 921
rect 878 1014 908 1040
rect 910 215 920 249
<< polycont >>
rect 102 215 136 249
rect 188 215 222 249
rect 274 215 308 249
rect 360 215 394 249
rect 446 215 480 249
rect 532 215 566 249
rect 618 215 652 249
rect 704 215 738 249
rect 790 215 824 249
rect 876 215 910 249
<< locali >>
rect 0 -17 29 17
rect 0 527 48 561
rect 0 1071 29 1105
rect 59 17 93 103
rect 59 137 93 153
rect 59 375 93 391
rect 59 425 93 459
rect 59 493 93 527
rect 59 561 93 595
rect 59 629 93 663
rect 59 697 93 713
rect 59 935 93 951
rect 59 985 93 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 86 215 102 249
rect 86 249 397 255
rect 86 255 926 265
rect 93 527 111 561
rect 136 215 188 249
rect 145 87 179 103
rect 145 137 179 153
rect 145 299 179 301
rect 145 335 179 391
rect 145 425 179 459
rect 145 493 179 527
rect 145 561 179 595
rect 145 629 179 663
rect 145 697 179 753
rect 145 787 179 789
rect 145 935 179 951
rect 145 985 179 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 213 527 231 561
rect 222 215 274 249
rect 231 17 265 103
rect 231 137 265 153
rect 231 375 265 391
rect 231 425 265 459
rect 231 493 265 527
rect 231 561 265 595
rect 231 629 265 663
rect 231 697 265 713
rect 231 935 265 951
rect 231 985 265 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 265 527 283 561
rect 308 215 360 249
rect 317 87 351 103
rect 317 137 351 153
rect 317 299 351 301
rect 317 335 351 391
rect 317 425 351 459
rect 317 493 351 527
rect 317 561 351 595
rect 317 629 351 663
rect 317 697 351 753
rect 317 787 351 789
rect 317 935 351 951
rect 317 985 351 1001
rect 339 -17 397 17
rect 339 1071 397 1105
rect 385 527 403 561
rect 394 215 446 221
rect 394 221 397 249
rect 403 17 437 103
rect 403 137 437 153
rect 403 375 437 391
rect 403 425 437 459
rect 403 493 437 527
rect 403 561 437 595
rect 403 629 437 663
rect 403 697 437 713
rect 403 935 437 951
rect 403 985 437 1071
rect 431 -17 489 17
rect 431 221 446 249
rect 431 249 926 255
rect 431 1071 489 1105
rect 437 527 455 561
rect 480 215 532 249
rect 489 87 523 103
rect 489 137 523 153
rect 489 299 523 301
rect 489 335 523 391
rect 489 425 523 459
rect 489 493 523 527
rect 489 561 523 595
rect 489 629 523 663
rect 489 697 523 753
rect 489 787 523 789
rect 489 935 523 951
rect 489 985 523 1001
rect 523 -17 581 17
rect 523 1071 581 1105
rect 557 527 575 561
rect 566 215 618 249
rect 575 17 609 103
rect 575 137 609 153
rect 575 375 609 391
rect 575 425 609 459
rect 575 493 609 527
rect 575 561 609 595
rect 575 629 609 663
rect 575 697 609 713
rect 575 935 609 951
rect 575 985 609 1071
rect 609 527 627 561
rect 615 -17 673 17
rect 615 1071 673 1105
rect 652 215 704 249
rect 661 87 695 103
rect 661 137 695 153
rect 661 299 695 301
rect 661 335 695 391
rect 661 425 695 459
rect 661 493 695 527
rect 661 561 695 595
rect 661 629 695 663
rect 661 697 695 753
rect 661 787 695 789
rect 661 935 695 951
rect 661 985 695 1001
rect 707 -17 765 17
rect 707 1071 765 1105
rect 729 527 747 561
rect 738 215 790 249
rect 747 17 781 103
rect 747 137 781 153
rect 747 375 781 391
rect 747 425 781 459
rect 747 493 781 527
rect 747 561 781 595
rect 747 629 781 663
rect 747 697 781 713
rect 747 935 781 951
rect 747 985 781 1071
rect 781 527 799 561
rect 799 -17 857 17
rect 799 1071 857 1105
rect 824 215 876 249
rect 833 87 867 103
rect 833 137 867 153
rect 833 299 867 301
rect 833 335 867 391
rect 833 425 867 459
rect 833 493 867 527
rect 833 561 867 595
rect 833 629 867 663
rect 833 697 867 753
rect 833 787 867 789
rect 833 935 867 951
rect 833 985 867 1001
rect 891 -17 949 17
rect 891 1071 949 1105
rect 901 527 919 561
rect 910 215 926 249
rect 919 17 953 103
rect 919 137 953 153
rect 919 375 953 391
rect 919 425 953 459
rect 919 493 953 527
rect 919 561 953 595
rect 919 629 953 663
rect 919 697 953 713
rect 919 935 953 951
rect 919 985 953 1071
rect 964 527 1012 561
rect 983 -17 1012 17
rect 983 1071 1012 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 48 527 82 561
rect 59 103 93 137
rect 59 951 93 985
rect 121 -17 155 17
rect 121 1071 155 1105
rect 145 103 179 137
rect 145 301 179 335
rect 145 753 179 787
rect 145 951 179 985
rect 213 -17 247 17
rect 213 1071 247 1105
rect 231 103 265 137
rect 231 527 265 561
rect 231 951 265 985
rect 305 -17 339 17
rect 305 1071 339 1105
rect 317 103 351 137
rect 317 301 351 335
rect 317 753 351 787
rect 317 951 351 985
rect 397 -17 431 17
rect 397 221 431 255
rect 397 1071 431 1105
rect 403 103 437 137
rect 403 527 437 561
rect 403 951 437 985
rect 489 -17 523 17
rect 489 103 523 137
rect 489 301 523 335
rect 489 753 523 787
rect 489 951 523 985
rect 489 1071 523 1105
rect 575 103 609 137
rect 575 527 609 561
rect 575 951 609 985
rect 581 -17 615 17
rect 581 1071 615 1105
rect 661 103 695 137
rect 661 301 695 335
rect 661 753 695 787
rect 661 951 695 985
rect 673 -17 707 17
rect 673 1071 707 1105
rect 747 103 781 137
rect 747 527 781 561
rect 747 951 781 985
rect 765 -17 799 17
rect 765 1071 799 1105
rect 833 103 867 137
rect 833 301 867 335
rect 833 753 867 787
rect 833 951 867 985
rect 857 -17 891 17
rect 857 1071 891 1105
rect 919 103 953 137
rect 919 951 953 985
rect 930 527 964 561
rect 949 -17 983 17
rect 949 1071 983 1105
<< metal1 >>
rect 0 -48 1012 -17
rect 0 -17 29 17
rect 0 17 1012 48
rect 0 496 1012 527
rect 0 527 48 561
rect 0 561 1012 592
rect 0 1040 1012 1071
rect 0 1071 29 1105
rect 0 1105 1012 1136
rect 53 48 99 103
rect 53 103 59 137
rect 53 137 99 149
rect 53 939 99 951
rect 53 951 59 985
rect 53 985 99 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 82 527 231 561
rect 93 103 99 137
rect 93 951 99 985
rect 133 295 879 301
rect 133 301 145 335
rect 133 335 879 341
rect 133 747 879 753
rect 133 753 145 787
rect 133 787 879 793
rect 139 91 185 103
rect 139 103 145 137
rect 139 137 185 295
rect 139 793 185 951
rect 139 951 145 985
rect 139 985 185 997
rect 155 -17 213 17
rect 155 1071 213 1105
rect 179 103 185 137
rect 179 301 317 335
rect 179 753 317 787
rect 179 951 185 985
rect 225 48 271 103
rect 225 103 231 137
rect 225 137 271 149
rect 225 939 271 951
rect 225 951 231 985
rect 225 985 271 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 265 103 271 137
rect 265 527 403 561
rect 265 951 271 985
rect 311 91 357 103
rect 311 103 317 137
rect 311 137 357 295
rect 311 793 357 951
rect 311 951 317 985
rect 311 985 357 997
rect 339 -17 397 17
rect 339 1071 397 1105
rect 351 103 357 137
rect 351 301 489 335
rect 351 753 489 787
rect 351 951 357 985
rect 385 209 455 221
rect 385 221 397 255
rect 385 255 455 267
rect 397 48 443 103
rect 397 103 403 137
rect 397 137 443 149
rect 397 939 443 951
rect 397 951 403 985
rect 397 985 443 1040
rect 431 -17 489 17
rect 431 221 455 255
rect 431 1071 489 1105
rect 437 103 443 137
rect 437 527 575 561
rect 437 951 443 985
rect 483 91 529 103
rect 483 103 489 137
rect 483 137 529 295
rect 483 793 529 951
rect 483 951 489 985
rect 483 985 529 997
rect 523 -17 581 17
rect 523 103 529 137
rect 523 301 661 335
rect 523 753 661 787
rect 523 951 529 985
rect 523 1071 581 1105
rect 569 48 615 103
rect 569 103 575 137
rect 569 137 615 149
rect 569 939 615 951
rect 569 951 575 985
rect 569 985 615 1040
rect 609 103 615 137
rect 609 527 747 561
rect 609 951 615 985
rect 615 -17 673 17
rect 615 1071 673 1105
rect 655 91 701 103
rect 655 103 661 137
rect 655 137 701 295
rect 655 793 701 951
rect 655 951 661 985
rect 655 985 701 997
rect 695 103 701 137
rect 695 301 833 335
rect 695 753 833 787
rect 695 951 701 985
rect 707 -17 765 17
rect 707 1071 765 1105
rect 741 48 787 103
rect 741 103 747 137
rect 741 137 787 149
rect 741 939 787 951
rect 741 951 747 985
rect 741 985 787 1040
rect 781 103 787 137
rect 781 527 930 561
rect 781 951 787 985
rect 799 -17 857 17
rect 799 1071 857 1105
rect 827 91 873 103
rect 827 103 833 137
rect 827 137 873 295
rect 827 793 873 951
rect 827 951 833 985
rect 827 985 873 997
rect 867 103 873 137
rect 867 301 879 335
rect 867 753 879 787
rect 867 951 873 985
rect 891 -17 949 17
rect 891 1071 949 1105
rect 913 48 959 103
rect 913 103 919 137
rect 913 137 959 149
rect 913 939 959 951
rect 913 951 919 985
rect 913 985 959 1040
rect 953 103 959 137
rect 953 951 959 985
rect 964 527 1012 561
rect 983 -17 1012 17
rect 983 1071 1012 1105
<< labels >>
rlabel metal1 s 0 -48 1012 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 1012 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 1012 592 0 VPWR
port 5 nsew
rlabel nwell s 29 527 63 561 0 VPB
port 4 nsew
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew
rlabel locali s 397 221 431 255 0 A
port 1 nsew
rlabel locali s 489 357 523 391 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1012 1088
string MASKHINTS_LVTN 0 38 1012 203 0 885 1012 1050
string MASKHINTS_NPC 0 195 1012 269
string MASKHINTS_NSDM 0 -38 1012 203 0 885 1012 1126
string MASKHINTS_PSDM 0 271 1012 817
string MASKHINTS_STDCELL 0 0 1012 1088
<< end >>
