magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 1050 827
<< scpmos >>
rect 104 311 134 777
rect 190 311 220 777
rect 276 311 306 777
rect 362 311 392 777
rect 448 311 478 777
rect 534 311 564 777
rect 620 311 650 777
rect 706 311 736 777
rect 792 311 822 777
rect 878 311 908 777
<< nmoslvt >>
rect 104 74 134 158
rect 104 930 134 1014
rect 190 74 220 158
rect 190 930 220 1014
rect 276 74 306 158
rect 276 930 306 1014
rect 362 74 392 158
rect 362 930 392 1014
rect 448 74 478 158
rect 448 930 478 1014
rect 534 74 564 158
rect 534 930 564 1014
rect 620 74 650 158
rect 620 930 650 1014
<< ndiff >>
rect 51 74 104 99
rect 51 99 59 133
rect 51 133 104 158
rect 51 930 104 955
rect 51 955 59 989
rect 51 989 104 1014
rect 93 99 104 133
rect 93 955 104 989
rect 134 74 190 99
rect 134 99 145 133
rect 134 133 190 158
rect 134 930 190 955
rect 134 955 145 989
rect 134 989 190 1014
rect 179 99 190 133
rect 179 955 190 989
rect 220 74 276 99
rect 220 99 231 133
rect 220 133 276 158
rect 220 930 276 955
rect 220 955 231 989
rect 220 989 276 1014
rect 265 99 276 133
rect 265 955 276 989
rect 306 74 362 99
rect 306 99 317 133
rect 306 133 362 158
rect 306 930 362 955
rect 306 955 317 989
rect 306 989 362 1014
rect 351 99 362 133
rect 351 955 362 989
rect 392 74 448 99
rect 392 99 403 133
rect 392 133 448 158
rect 392 930 448 955
rect 392 955 403 989
rect 392 989 448 1014
rect 437 99 448 133
rect 437 955 448 989
rect 478 74 534 99
rect 478 99 489 133
rect 478 133 534 158
rect 478 930 534 955
rect 478 955 489 989
rect 478 989 534 1014
rect 523 99 534 133
rect 523 955 534 989
rect 564 74 620 99
rect 564 99 575 133
rect 564 133 620 158
rect 564 930 620 955
rect 564 955 575 989
rect 564 989 620 1014
rect 609 99 620 133
rect 609 955 620 989
rect 650 74 703 99
rect 650 99 661 133
rect 650 133 703 158
rect 650 930 703 955
rect 650 955 661 989
rect 650 989 703 1014
rect 695 99 703 133
rect 695 955 703 989
<< pdiff >>
rect 51 311 104 323
rect 51 323 59 357
rect 51 357 104 391
rect 51 391 59 425
rect 51 425 104 459
rect 51 459 59 493
rect 51 493 104 527
rect 51 527 59 561
rect 51 561 104 595
rect 51 595 59 629
rect 51 629 104 663
rect 51 663 59 697
rect 51 697 104 731
rect 51 731 59 765
rect 51 765 104 777
rect 93 323 104 357
rect 93 391 104 425
rect 93 459 104 493
rect 93 527 104 561
rect 93 595 104 629
rect 93 663 104 697
rect 93 731 104 765
rect 134 311 190 323
rect 134 323 145 357
rect 134 357 190 391
rect 134 391 145 425
rect 134 425 190 459
rect 134 459 145 493
rect 134 493 190 527
rect 134 527 145 561
rect 134 561 190 595
rect 134 595 145 629
rect 134 629 190 663
rect 134 663 145 697
rect 134 697 190 731
rect 134 731 145 765
rect 134 765 190 777
rect 179 323 190 357
rect 179 391 190 425
rect 179 459 190 493
rect 179 527 190 561
rect 179 595 190 629
rect 179 663 190 697
rect 179 731 190 765
rect 220 311 276 323
rect 220 323 231 357
rect 220 357 276 391
rect 220 391 231 425
rect 220 425 276 459
rect 220 459 231 493
rect 220 493 276 527
rect 220 527 231 561
rect 220 561 276 595
rect 220 595 231 629
rect 220 629 276 663
rect 220 663 231 697
rect 220 697 276 731
rect 220 731 231 765
rect 220 765 276 777
rect 265 323 276 357
rect 265 391 276 425
rect 265 459 276 493
rect 265 527 276 561
rect 265 595 276 629
rect 265 663 276 697
rect 265 731 276 765
rect 306 311 362 323
rect 306 323 317 357
rect 306 357 362 391
rect 306 391 317 425
rect 306 425 362 459
rect 306 459 317 493
rect 306 493 362 527
rect 306 527 317 561
rect 306 561 362 595
rect 306 595 317 629
rect 306 629 362 663
rect 306 663 317 697
rect 306 697 362 731
rect 306 731 317 765
rect 306 765 362 777
rect 351 323 362 357
rect 351 391 362 425
rect 351 459 362 493
rect 351 527 362 561
rect 351 595 362 629
rect 351 663 362 697
rect 351 731 362 765
rect 392 311 448 323
rect 392 323 403 357
rect 392 357 448 391
rect 392 391 403 425
rect 392 425 448 459
rect 392 459 403 493
rect 392 493 448 527
rect 392 527 403 561
rect 392 561 448 595
rect 392 595 403 629
rect 392 629 448 663
rect 392 663 403 697
rect 392 697 448 731
rect 392 731 403 765
rect 392 765 448 777
rect 437 323 448 357
rect 437 391 448 425
rect 437 459 448 493
rect 437 527 448 561
rect 437 595 448 629
rect 437 663 448 697
rect 437 731 448 765
rect 478 311 534 323
rect 478 323 489 357
rect 478 357 534 391
rect 478 391 489 425
rect 478 425 534 459
rect 478 459 489 493
rect 478 493 534 527
rect 478 527 489 561
rect 478 561 534 595
rect 478 595 489 629
rect 478 629 534 663
rect 478 663 489 697
rect 478 697 534 731
rect 478 731 489 765
rect 478 765 534 777
rect 523 323 534 357
rect 523 391 534 425
rect 523 459 534 493
rect 523 527 534 561
rect 523 595 534 629
rect 523 663 534 697
rect 523 731 534 765
rect 564 311 620 323
rect 564 323 575 357
rect 564 357 620 391
rect 564 391 575 425
rect 564 425 620 459
rect 564 459 575 493
rect 564 493 620 527
rect 564 527 575 561
rect 564 561 620 595
rect 564 595 575 629
rect 564 629 620 663
rect 564 663 575 697
rect 564 697 620 731
rect 564 731 575 765
rect 564 765 620 777
rect 609 323 620 357
rect 609 391 620 425
rect 609 459 620 493
rect 609 527 620 561
rect 609 595 620 629
rect 609 663 620 697
rect 609 731 620 765
rect 650 311 706 323
rect 650 323 661 357
rect 650 357 706 391
rect 650 391 661 425
rect 650 425 706 459
rect 650 459 661 493
rect 650 493 706 527
rect 650 527 661 561
rect 650 561 706 595
rect 650 595 661 629
rect 650 629 706 663
rect 650 663 661 697
rect 650 697 706 731
rect 650 731 661 765
rect 650 765 706 777
rect 695 323 706 357
rect 695 391 706 425
rect 695 459 706 493
rect 695 527 706 561
rect 695 595 706 629
rect 695 663 706 697
rect 695 731 706 765
rect 736 311 792 323
rect 736 323 747 357
rect 736 357 792 391
rect 736 391 747 425
rect 736 425 792 459
rect 736 459 747 493
rect 736 493 792 527
rect 736 527 747 561
rect 736 561 792 595
rect 736 595 747 629
rect 736 629 792 663
rect 736 663 747 697
rect 736 697 792 731
rect 736 731 747 765
rect 736 765 792 777
rect 781 323 792 357
rect 781 391 792 425
rect 781 459 792 493
rect 781 527 792 561
rect 781 595 792 629
rect 781 663 792 697
rect 781 731 792 765
rect 822 311 878 323
rect 822 323 833 357
rect 822 357 878 391
rect 822 391 833 425
rect 822 425 878 459
rect 822 459 833 493
rect 822 493 878 527
rect 822 527 833 561
rect 822 561 878 595
rect 822 595 833 629
rect 822 629 878 663
rect 822 663 833 697
rect 822 697 878 731
rect 822 731 833 765
rect 822 765 878 777
rect 867 323 878 357
rect 867 391 878 425
rect 867 459 878 493
rect 867 527 878 561
rect 867 595 878 629
rect 867 663 878 697
rect 867 731 878 765
rect 908 311 961 323
rect 908 323 919 357
rect 908 357 961 391
rect 908 391 919 425
rect 908 425 961 459
rect 908 459 919 493
rect 908 493 961 527
rect 908 527 919 561
rect 908 561 961 595
rect 908 595 919 629
rect 908 629 961 663
rect 908 663 919 697
rect 908 697 961 731
rect 908 731 919 765
rect 908 765 961 777
rect 953 323 961 357
rect 953 391 961 425
rect 953 459 961 493
rect 953 527 961 561
rect 953 595 961 629
rect 953 663 961 697
rect 953 731 961 765
<< ndiffc >>
rect 59 99 93 133
rect 59 955 93 989
rect 145 99 179 133
rect 145 955 179 989
rect 231 99 265 133
rect 231 955 265 989
rect 317 99 351 133
rect 317 955 351 989
rect 403 99 437 133
rect 403 955 437 989
rect 489 99 523 133
rect 489 955 523 989
rect 575 99 609 133
rect 575 955 609 989
rect 661 99 695 133
rect 661 955 695 989
<< pdiffc >>
rect 59 323 93 357
rect 59 391 93 425
rect 59 459 93 493
rect 59 527 93 561
rect 59 595 93 629
rect 59 663 93 697
rect 59 731 93 765
rect 145 323 179 357
rect 145 391 179 425
rect 145 459 179 493
rect 145 527 179 561
rect 145 595 179 629
rect 145 663 179 697
rect 145 731 179 765
rect 231 323 265 357
rect 231 391 265 425
rect 231 459 265 493
rect 231 527 265 561
rect 231 595 265 629
rect 231 663 265 697
rect 231 731 265 765
rect 317 323 351 357
rect 317 391 351 425
rect 317 459 351 493
rect 317 527 351 561
rect 317 595 351 629
rect 317 663 351 697
rect 317 731 351 765
rect 403 323 437 357
rect 403 391 437 425
rect 403 459 437 493
rect 403 527 437 561
rect 403 595 437 629
rect 403 663 437 697
rect 403 731 437 765
rect 489 323 523 357
rect 489 391 523 425
rect 489 459 523 493
rect 489 527 523 561
rect 489 595 523 629
rect 489 663 523 697
rect 489 731 523 765
rect 575 323 609 357
rect 575 391 609 425
rect 575 459 609 493
rect 575 527 609 561
rect 575 595 609 629
rect 575 663 609 697
rect 575 731 609 765
rect 661 323 695 357
rect 661 391 695 425
rect 661 459 695 493
rect 661 527 695 561
rect 661 595 695 629
rect 661 663 695 697
rect 661 731 695 765
rect 747 323 781 357
rect 747 391 781 425
rect 747 459 781 493
rect 747 527 781 561
rect 747 595 781 629
rect 747 663 781 697
rect 747 731 781 765
rect 833 323 867 357
rect 833 391 867 425
rect 833 459 867 493
rect 833 527 867 561
rect 833 595 867 629
rect 833 663 867 697
rect 833 731 867 765
rect 919 323 953 357
rect 919 391 953 425
rect 919 459 953 493
rect 919 527 953 561
rect 919 595 953 629
rect 919 663 953 697
rect 919 731 953 765
<< poly >>
rect 92 199 920 215
rect 92 215 102 249
rect 92 249 920 265
rect 92 823 920 839
rect 92 839 102 873
rect 92 873 920 889
rect 104 48 134 74
rect 104 158 134 199
rect 104 265 134 311
rect 104 777 134 823
rect 104 889 134 930
rect 104 1014 134 1040
rect 136 215 188 249
rect 136 839 188 873
rect 190 48 220 74
rect 190 158 220 199
rect 190 265 220 311
rect 190 777 220 823
rect 190 889 220 930
rect 190 1014 220 1040
rect 222 215 274 249
rect 222 839 274 873
rect 276 48 306 74
rect 276 158 306 199
rect 276 265 306 311
rect 276 777 306 823
rect 276 889 306 930
rect 276 1014 306 1040
rect 308 215 360 249
rect 308 839 360 873
rect 362 48 392 74
rect 362 158 392 199
rect 362 265 392 311
rect 362 777 392 823
rect 362 889 392 930
rect 362 1014 392 1040
rect 394 215 446 249
rect 394 839 446 873
rect 448 48 478 74
rect 448 158 478 199
rect 448 265 478 311
rect 448 777 478 823
rect 448 889 478 930
rect 448 1014 478 1040
rect 480 215 532 249
rect 480 839 532 873
rect 534 48 564 74
rect 534 158 564 199
rect 534 265 564 311
rect 534 777 564 823
rect 534 889 564 930
rect 534 1014 564 1040
rect 566 215 618 249
rect 566 839 618 873
rect 620 48 650 74
rect 620 158 650 199
rect 620 265 650 311
rect 620 777 650 823
rect 620 889 650 930
rect 620 1014 650 1040
rect 652 215 704 249
rect 652 839 704 873
rect 706 265 736 311
rect 706 777 736 823
rect 738 215 790 249
rect 738 839 790 873
rect 792 265 822 311
rect 792 777 822 823
rect 824 215 876 249
rect 824 839 876 873
rect 878 265 908 311
rect 878 777 908 823
rect 910 215 920 249
rect 910 839 920 873
<< polycont >>
rect 102 215 136 249
rect 102 839 136 873
rect 188 215 222 249
rect 188 839 222 873
rect 274 215 308 249
rect 274 839 308 873
rect 360 215 394 249
rect 360 839 394 873
rect 446 215 480 249
rect 446 839 480 873
rect 532 215 566 249
rect 532 839 566 873
rect 618 215 652 249
rect 618 839 652 873
rect 704 215 738 249
rect 704 839 738 873
rect 790 215 824 249
rect 790 839 824 873
rect 876 215 910 249
rect 876 839 910 873
<< locali >>
rect 0 -17 29 17
rect 0 527 48 561
rect 0 1071 29 1105
rect 59 17 93 99
rect 59 133 93 149
rect 59 307 93 323
rect 59 357 93 391
rect 59 425 93 459
rect 59 493 93 527
rect 59 561 93 595
rect 59 629 93 663
rect 59 697 93 731
rect 59 765 93 781
rect 59 939 93 955
rect 59 989 93 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 86 215 102 249
rect 86 249 397 255
rect 86 255 926 265
rect 86 823 926 839
rect 86 839 102 873
rect 93 527 111 561
rect 136 215 188 249
rect 136 839 188 873
rect 145 83 179 99
rect 145 133 179 149
rect 145 299 179 301
rect 145 357 179 391
rect 145 425 179 459
rect 145 493 179 527
rect 145 561 179 595
rect 145 629 179 663
rect 145 697 179 731
rect 145 787 179 789
rect 145 939 179 955
rect 145 989 179 1005
rect 155 -17 213 17
rect 155 1071 213 1105
rect 213 527 231 561
rect 222 215 274 249
rect 222 839 274 873
rect 231 17 265 99
rect 231 133 265 149
rect 231 307 265 323
rect 231 357 265 391
rect 231 425 265 459
rect 231 493 265 527
rect 231 561 265 595
rect 231 629 265 663
rect 231 697 265 731
rect 231 765 265 781
rect 231 939 265 955
rect 231 989 265 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 265 527 283 561
rect 308 215 360 249
rect 308 839 360 873
rect 317 83 351 99
rect 317 133 351 149
rect 317 299 351 301
rect 317 357 351 391
rect 317 425 351 459
rect 317 493 351 527
rect 317 561 351 595
rect 317 629 351 663
rect 317 697 351 731
rect 317 787 351 789
rect 317 939 351 955
rect 317 989 351 1005
rect 339 -17 397 17
rect 339 1071 397 1105
rect 385 527 403 561
rect 394 215 446 221
rect 394 221 397 249
rect 394 839 446 873
rect 403 17 437 99
rect 403 133 437 149
rect 403 307 437 323
rect 403 357 437 391
rect 403 425 437 459
rect 403 493 437 527
rect 403 561 437 595
rect 403 629 437 663
rect 403 697 437 731
rect 403 765 437 781
rect 403 939 437 955
rect 403 989 437 1071
rect 431 -17 489 17
rect 431 221 446 249
rect 431 249 926 255
rect 431 1071 489 1105
rect 437 527 455 561
rect 480 215 532 249
rect 480 839 532 873
rect 489 83 523 99
rect 489 133 523 149
rect 489 299 523 301
rect 489 357 523 391
rect 489 425 523 459
rect 489 493 523 527
rect 489 561 523 595
rect 489 629 523 663
rect 489 697 523 731
rect 489 787 523 789
rect 489 939 523 955
rect 489 989 523 1005
rect 523 -17 581 17
rect 523 1071 581 1105
rect 557 527 575 561
rect 566 215 618 249
rect 566 839 618 873
rect 575 17 609 99
rect 575 133 609 149
rect 575 307 609 323
rect 575 357 609 391
rect 575 425 609 459
rect 575 493 609 527
rect 575 561 609 595
rect 575 629 609 663
rect 575 697 609 731
rect 575 765 609 781
rect 575 939 609 955
rect 575 989 609 1071
rect 609 527 627 561
rect 615 -17 673 17
rect 615 1071 673 1105
rect 652 215 704 249
rect 652 839 704 873
rect 661 83 695 99
rect 661 133 695 149
rect 661 299 695 301
rect 661 357 695 391
rect 661 425 695 459
rect 661 493 695 527
rect 661 561 695 595
rect 661 629 695 663
rect 661 697 695 731
rect 661 787 695 789
rect 661 939 695 955
rect 661 989 695 1005
rect 707 -17 765 17
rect 707 1071 765 1105
rect 729 527 747 561
rect 738 215 790 249
rect 738 839 790 873
rect 747 307 781 323
rect 747 357 781 391
rect 747 425 781 459
rect 747 493 781 527
rect 747 561 781 595
rect 747 629 781 663
rect 747 697 781 731
rect 747 765 781 781
rect 781 527 799 561
rect 799 -17 857 17
rect 799 1071 857 1105
rect 824 215 876 249
rect 824 839 876 873
rect 833 299 867 301
rect 833 357 867 391
rect 833 425 867 459
rect 833 493 867 527
rect 833 561 867 595
rect 833 629 867 663
rect 833 697 867 731
rect 833 787 867 789
rect 891 -17 949 17
rect 891 1071 949 1105
rect 901 527 919 561
rect 910 215 926 249
rect 910 839 926 873
rect 919 307 953 323
rect 919 357 953 391
rect 919 425 953 459
rect 919 493 953 527
rect 919 561 953 595
rect 919 629 953 663
rect 919 697 953 731
rect 919 765 953 781
rect 964 527 1012 561
rect 983 -17 1012 17
rect 983 1071 1012 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 48 527 82 561
rect 59 99 93 133
rect 59 955 93 989
rect 121 -17 155 17
rect 121 1071 155 1105
rect 145 99 179 133
rect 145 301 179 335
rect 145 753 179 787
rect 145 955 179 989
rect 213 -17 247 17
rect 213 1071 247 1105
rect 231 99 265 133
rect 231 527 265 561
rect 231 955 265 989
rect 305 -17 339 17
rect 305 1071 339 1105
rect 317 99 351 133
rect 317 301 351 335
rect 317 753 351 787
rect 317 955 351 989
rect 397 -17 431 17
rect 397 221 431 255
rect 397 1071 431 1105
rect 403 99 437 133
rect 403 527 437 561
rect 403 955 437 989
rect 489 -17 523 17
rect 489 99 523 133
rect 489 301 523 335
rect 489 753 523 787
rect 489 955 523 989
rect 489 1071 523 1105
rect 575 99 609 133
rect 575 527 609 561
rect 575 955 609 989
rect 581 -17 615 17
rect 581 1071 615 1105
rect 661 99 695 133
rect 661 301 695 335
rect 661 753 695 787
rect 661 955 695 989
rect 673 -17 707 17
rect 673 1071 707 1105
rect 747 527 781 561
rect 765 -17 799 17
rect 765 1071 799 1105
rect 833 301 867 335
rect 833 753 867 787
rect 857 -17 891 17
rect 857 1071 891 1105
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
rect 53 48 99 99
rect 53 99 59 133
rect 53 133 99 145
rect 53 943 99 955
rect 53 955 59 989
rect 53 989 99 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 82 527 231 561
rect 93 99 99 133
rect 93 955 99 989
rect 133 295 879 301
rect 133 301 145 335
rect 133 335 879 341
rect 133 747 879 753
rect 133 753 145 787
rect 133 787 879 793
rect 139 87 185 99
rect 139 99 145 133
rect 139 133 185 295
rect 139 793 185 955
rect 139 955 145 989
rect 139 989 185 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 179 99 185 133
rect 179 301 317 335
rect 179 753 317 787
rect 179 955 185 989
rect 225 48 271 99
rect 225 99 231 133
rect 225 133 271 145
rect 225 943 271 955
rect 225 955 231 989
rect 225 989 271 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 265 99 271 133
rect 265 527 403 561
rect 265 955 271 989
rect 311 87 357 99
rect 311 99 317 133
rect 311 133 357 295
rect 311 793 357 955
rect 311 955 317 989
rect 311 989 357 1001
rect 339 -17 397 17
rect 339 1071 397 1105
rect 351 99 357 133
rect 351 301 489 335
rect 351 753 489 787
rect 351 955 357 989
rect 385 209 455 221
rect 385 221 397 255
rect 385 255 455 267
rect 397 48 443 99
rect 397 99 403 133
rect 397 133 443 145
rect 397 943 443 955
rect 397 955 403 989
rect 397 989 443 1040
rect 431 -17 489 17
rect 431 221 455 255
rect 431 1071 489 1105
rect 437 99 443 133
rect 437 527 575 561
rect 437 955 443 989
rect 483 87 529 99
rect 483 99 489 133
rect 483 133 529 295
rect 483 793 529 955
rect 483 955 489 989
rect 483 989 529 1001
rect 523 -17 581 17
rect 523 99 529 133
rect 523 301 661 335
rect 523 753 661 787
rect 523 955 529 989
rect 523 1071 581 1105
rect 569 48 615 99
rect 569 99 575 133
rect 569 133 615 145
rect 569 943 615 955
rect 569 955 575 989
rect 569 989 615 1040
rect 609 99 615 133
rect 609 527 747 561
rect 609 955 615 989
rect 615 -17 673 17
rect 615 1071 673 1105
rect 655 87 701 99
rect 655 99 661 133
rect 655 133 701 295
rect 655 793 701 955
rect 655 955 661 989
rect 655 989 701 1001
rect 695 99 701 133
rect 695 301 833 335
rect 695 753 833 787
rect 695 955 701 989
rect 707 -17 765 17
rect 707 1071 765 1105
rect 781 527 930 561
rect 799 -17 857 17
rect 799 1071 857 1105
rect 867 301 879 335
rect 867 753 879 787
rect 891 -17 949 17
rect 891 1071 949 1105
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
string MASKHINTS_NPC 0 195 1012 269 0 819 1012 893
string MASKHINTS_NSDM 0 -38 1012 203 0 885 1012 1126
string MASKHINTS_PSDM 0 271 1012 817
string MASKHINTS_STDCELL 0 0 1012 1088
<< end >>
