magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 866 827
<< scpmos >>
rect 98 311 128 777
rect 184 311 214 777
rect 270 311 300 777
rect 356 311 386 777
rect 442 311 472 777
rect 528 311 558 777
rect 614 311 644 777
rect 700 311 730 777
<< nmoslvt >>
rect 98 74 128 158
rect 98 930 128 1014
rect 184 74 214 158
rect 184 930 214 1014
rect 270 74 300 158
rect 270 930 300 1014
rect 356 74 386 158
rect 356 930 386 1014
rect 442 74 472 158
rect 442 930 472 1014
rect 528 74 558 158
rect 528 930 558 1014
rect 614 74 644 158
rect 614 930 644 1014
rect 700 74 730 158
rect 700 930 730 1014
<< ndiff >>
rect 45 74 98 99
rect 45 99 53 133
rect 45 133 98 158
rect 45 930 98 955
rect 45 955 53 989
rect 45 989 98 1014
rect 87 99 98 133
rect 87 955 98 989
rect 128 74 184 99
rect 128 99 139 133
rect 128 133 184 158
rect 128 930 184 955
rect 128 955 139 989
rect 128 989 184 1014
rect 173 99 184 133
rect 173 955 184 989
rect 214 74 270 99
rect 214 99 225 133
rect 214 133 270 158
rect 214 930 270 955
rect 214 955 225 989
rect 214 989 270 1014
rect 259 99 270 133
rect 259 955 270 989
rect 300 74 356 99
rect 300 99 311 133
rect 300 133 356 158
rect 300 930 356 955
rect 300 955 311 989
rect 300 989 356 1014
rect 345 99 356 133
rect 345 955 356 989
rect 386 74 442 99
rect 386 99 397 133
rect 386 133 442 158
rect 386 930 442 955
rect 386 955 397 989
rect 386 989 442 1014
rect 431 99 442 133
rect 431 955 442 989
rect 472 74 528 99
rect 472 99 483 133
rect 472 133 528 158
rect 472 930 528 955
rect 472 955 483 989
rect 472 989 528 1014
rect 517 99 528 133
rect 517 955 528 989
rect 558 74 614 99
rect 558 99 569 133
rect 558 133 614 158
rect 558 930 614 955
rect 558 955 569 989
rect 558 989 614 1014
rect 603 99 614 133
rect 603 955 614 989
rect 644 74 700 99
rect 644 99 655 133
rect 644 133 700 158
rect 644 930 700 955
rect 644 955 655 989
rect 644 989 700 1014
rect 689 99 700 133
rect 689 955 700 989
rect 730 74 783 99
rect 730 99 741 133
rect 730 133 783 158
rect 730 930 783 955
rect 730 955 741 989
rect 730 989 783 1014
rect 775 99 783 133
rect 775 955 783 989
<< pdiff >>
rect 45 311 98 323
rect 45 323 53 357
rect 45 357 98 391
rect 45 391 53 425
rect 45 425 98 459
rect 45 459 53 493
rect 45 493 98 527
rect 45 527 53 561
rect 45 561 98 595
rect 45 595 53 629
rect 45 629 98 663
rect 45 663 53 697
rect 45 697 98 731
rect 45 731 53 765
rect 45 765 98 777
rect 87 323 98 357
rect 87 391 98 425
rect 87 459 98 493
rect 87 527 98 561
rect 87 595 98 629
rect 87 663 98 697
rect 87 731 98 765
rect 128 311 184 323
rect 128 323 139 357
rect 128 357 184 391
rect 128 391 139 425
rect 128 425 184 459
rect 128 459 139 493
rect 128 493 184 527
rect 128 527 139 561
rect 128 561 184 595
rect 128 595 139 629
rect 128 629 184 663
rect 128 663 139 697
rect 128 697 184 731
rect 128 731 139 765
rect 128 765 184 777
rect 173 323 184 357
rect 173 391 184 425
rect 173 459 184 493
rect 173 527 184 561
rect 173 595 184 629
rect 173 663 184 697
rect 173 731 184 765
rect 214 311 270 323
rect 214 323 225 357
rect 214 357 270 391
rect 214 391 225 425
rect 214 425 270 459
rect 214 459 225 493
rect 214 493 270 527
rect 214 527 225 561
rect 214 561 270 595
rect 214 595 225 629
rect 214 629 270 663
rect 214 663 225 697
rect 214 697 270 731
rect 214 731 225 765
rect 214 765 270 777
rect 259 323 270 357
rect 259 391 270 425
rect 259 459 270 493
rect 259 527 270 561
rect 259 595 270 629
rect 259 663 270 697
rect 259 731 270 765
rect 300 311 356 323
rect 300 323 311 357
rect 300 357 356 391
rect 300 391 311 425
rect 300 425 356 459
rect 300 459 311 493
rect 300 493 356 527
rect 300 527 311 561
rect 300 561 356 595
rect 300 595 311 629
rect 300 629 356 663
rect 300 663 311 697
rect 300 697 356 731
rect 300 731 311 765
rect 300 765 356 777
rect 345 323 356 357
rect 345 391 356 425
rect 345 459 356 493
rect 345 527 356 561
rect 345 595 356 629
rect 345 663 356 697
rect 345 731 356 765
rect 386 311 442 323
rect 386 323 397 357
rect 386 357 442 391
rect 386 391 397 425
rect 386 425 442 459
rect 386 459 397 493
rect 386 493 442 527
rect 386 527 397 561
rect 386 561 442 595
rect 386 595 397 629
rect 386 629 442 663
rect 386 663 397 697
rect 386 697 442 731
rect 386 731 397 765
rect 386 765 442 777
rect 431 323 442 357
rect 431 391 442 425
rect 431 459 442 493
rect 431 527 442 561
rect 431 595 442 629
rect 431 663 442 697
rect 431 731 442 765
rect 472 311 528 323
rect 472 323 483 357
rect 472 357 528 391
rect 472 391 483 425
rect 472 425 528 459
rect 472 459 483 493
rect 472 493 528 527
rect 472 527 483 561
rect 472 561 528 595
rect 472 595 483 629
rect 472 629 528 663
rect 472 663 483 697
rect 472 697 528 731
rect 472 731 483 765
rect 472 765 528 777
rect 517 323 528 357
rect 517 391 528 425
rect 517 459 528 493
rect 517 527 528 561
rect 517 595 528 629
rect 517 663 528 697
rect 517 731 528 765
rect 558 311 614 323
rect 558 323 569 357
rect 558 357 614 391
rect 558 391 569 425
rect 558 425 614 459
rect 558 459 569 493
rect 558 493 614 527
rect 558 527 569 561
rect 558 561 614 595
rect 558 595 569 629
rect 558 629 614 663
rect 558 663 569 697
rect 558 697 614 731
rect 558 731 569 765
rect 558 765 614 777
rect 603 323 614 357
rect 603 391 614 425
rect 603 459 614 493
rect 603 527 614 561
rect 603 595 614 629
rect 603 663 614 697
rect 603 731 614 765
rect 644 311 700 323
rect 644 323 655 357
rect 644 357 700 391
rect 644 391 655 425
rect 644 425 700 459
rect 644 459 655 493
rect 644 493 700 527
rect 644 527 655 561
rect 644 561 700 595
rect 644 595 655 629
rect 644 629 700 663
rect 644 663 655 697
rect 644 697 700 731
rect 644 731 655 765
rect 644 765 700 777
rect 689 323 700 357
rect 689 391 700 425
rect 689 459 700 493
rect 689 527 700 561
rect 689 595 700 629
rect 689 663 700 697
rect 689 731 700 765
rect 730 311 783 323
rect 730 323 741 357
rect 730 357 783 391
rect 730 391 741 425
rect 730 425 783 459
rect 730 459 741 493
rect 730 493 783 527
rect 730 527 741 561
rect 730 561 783 595
rect 730 595 741 629
rect 730 629 783 663
rect 730 663 741 697
rect 730 697 783 731
rect 730 731 741 765
rect 730 765 783 777
rect 775 323 783 357
rect 775 391 783 425
rect 775 459 783 493
rect 775 527 783 561
rect 775 595 783 629
rect 775 663 783 697
rect 775 731 783 765
<< ndiffc >>
rect 53 99 87 133
rect 53 955 87 989
rect 139 99 173 133
rect 139 955 173 989
rect 225 99 259 133
rect 225 955 259 989
rect 311 99 345 133
rect 311 955 345 989
rect 397 99 431 133
rect 397 955 431 989
rect 483 99 517 133
rect 483 955 517 989
rect 569 99 603 133
rect 569 955 603 989
rect 655 99 689 133
rect 655 955 689 989
rect 741 99 775 133
rect 741 955 775 989
<< pdiffc >>
rect 53 323 87 357
rect 53 391 87 425
rect 53 459 87 493
rect 53 527 87 561
rect 53 595 87 629
rect 53 663 87 697
rect 53 731 87 765
rect 139 323 173 357
rect 139 391 173 425
rect 139 459 173 493
rect 139 527 173 561
rect 139 595 173 629
rect 139 663 173 697
rect 139 731 173 765
rect 225 323 259 357
rect 225 391 259 425
rect 225 459 259 493
rect 225 527 259 561
rect 225 595 259 629
rect 225 663 259 697
rect 225 731 259 765
rect 311 323 345 357
rect 311 391 345 425
rect 311 459 345 493
rect 311 527 345 561
rect 311 595 345 629
rect 311 663 345 697
rect 311 731 345 765
rect 397 323 431 357
rect 397 391 431 425
rect 397 459 431 493
rect 397 527 431 561
rect 397 595 431 629
rect 397 663 431 697
rect 397 731 431 765
rect 483 323 517 357
rect 483 391 517 425
rect 483 459 517 493
rect 483 527 517 561
rect 483 595 517 629
rect 483 663 517 697
rect 483 731 517 765
rect 569 323 603 357
rect 569 391 603 425
rect 569 459 603 493
rect 569 527 603 561
rect 569 595 603 629
rect 569 663 603 697
rect 569 731 603 765
rect 655 323 689 357
rect 655 391 689 425
rect 655 459 689 493
rect 655 527 689 561
rect 655 595 689 629
rect 655 663 689 697
rect 655 731 689 765
rect 741 323 775 357
rect 741 391 775 425
rect 741 459 775 493
rect 741 527 775 561
rect 741 595 775 629
rect 741 663 775 697
rect 741 731 775 765
<< poly >>
rect 86 199 742 215
rect 86 215 96 249
rect 86 249 742 265
rect 86 823 742 839
rect 86 839 96 873
rect 86 873 742 889
rect 98 48 128 74
rect 98 158 128 199
rect 98 265 128 311
rect 98 777 128 823
rect 98 889 128 930
rect 98 1014 128 1040
rect 130 215 182 249
rect 130 839 182 873
rect 184 48 214 74
rect 184 158 214 199
rect 184 265 214 311
rect 184 777 214 823
rect 184 889 214 930
rect 184 1014 214 1040
rect 216 215 268 249
rect 216 839 268 873
rect 270 48 300 74
rect 270 158 300 199
rect 270 265 300 311
rect 270 777 300 823
rect 270 889 300 930
rect 270 1014 300 1040
rect 302 215 354 249
rect 302 839 354 873
rect 356 48 386 74
rect 356 158 386 199
rect 356 265 386 311
rect 356 777 386 823
rect 356 889 386 930
rect 356 1014 386 1040
rect 388 215 440 249
rect 388 839 440 873
rect 442 48 472 74
rect 442 158 472 199
rect 442 265 472 311
rect 442 777 472 823
rect 442 889 472 930
rect 442 1014 472 1040
rect 474 215 526 249
rect 474 839 526 873
rect 528 48 558 74
rect 528 158 558 199
rect 528 265 558 311
rect 528 777 558 823
rect 528 889 558 930
rect 528 1014 558 1040
rect 560 215 612 249
rect 560 839 612 873
rect 614 48 644 74
rect 614 158 644 199
rect 614 265 644 311
rect 614 777 644 823
rect 614 889 644 930
rect 614 1014 644 1040
rect 646 215 698 249
rect 646 839 698 873
rect 700 48 730 74
rect 700 158 730 199
rect 700 265 730 311
rect 700 777 730 823
rect 700 889 730 930
rect 700 1014 730 1040
rect 732 215 742 249
rect 732 839 742 873
<< polycont >>
rect 96 215 130 249
rect 96 839 130 873
rect 182 215 216 249
rect 182 839 216 873
rect 268 215 302 249
rect 268 839 302 873
rect 354 215 388 249
rect 354 839 388 873
rect 440 215 474 249
rect 440 839 474 873
rect 526 215 560 249
rect 526 839 560 873
rect 612 215 646 249
rect 612 839 646 873
rect 698 215 732 249
rect 698 839 732 873
<< locali >>
rect 0 -17 29 17
rect 0 527 45 561
rect 0 1071 29 1105
rect 53 17 87 99
rect 53 133 87 149
rect 53 307 87 323
rect 53 357 87 391
rect 53 425 87 459
rect 53 493 87 527
rect 53 561 87 595
rect 53 629 87 663
rect 53 697 87 731
rect 53 765 87 781
rect 53 939 87 955
rect 53 989 87 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 80 215 96 249
rect 80 249 748 265
rect 80 823 748 839
rect 80 839 96 873
rect 87 527 105 561
rect 130 215 182 249
rect 130 839 182 873
rect 139 83 173 99
rect 139 133 173 149
rect 139 299 173 301
rect 139 357 173 391
rect 139 425 173 459
rect 139 493 173 527
rect 139 561 173 595
rect 139 629 173 663
rect 139 697 173 731
rect 139 787 173 789
rect 139 939 173 955
rect 139 989 173 1005
rect 155 -17 213 17
rect 155 1071 213 1105
rect 207 527 225 561
rect 216 215 268 249
rect 216 839 268 873
rect 225 17 259 99
rect 225 133 259 149
rect 225 307 259 323
rect 225 357 259 391
rect 225 425 259 459
rect 225 493 259 527
rect 225 561 259 595
rect 225 629 259 663
rect 225 697 259 731
rect 225 765 259 781
rect 225 939 259 955
rect 225 989 259 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 259 527 277 561
rect 302 215 354 249
rect 302 839 354 873
rect 305 357 345 391
rect 311 83 345 99
rect 311 133 345 149
rect 311 299 345 301
rect 311 425 345 459
rect 311 493 345 527
rect 311 561 345 595
rect 311 629 345 663
rect 311 697 345 731
rect 311 787 345 789
rect 311 939 345 955
rect 311 989 345 1005
rect 339 -17 397 17
rect 339 1071 397 1105
rect 379 527 397 561
rect 388 215 440 249
rect 388 839 440 873
rect 397 17 431 99
rect 397 133 431 149
rect 397 307 431 323
rect 397 357 431 391
rect 397 425 431 459
rect 397 493 431 527
rect 397 561 431 595
rect 397 629 431 663
rect 397 697 431 731
rect 397 765 431 781
rect 397 939 431 955
rect 397 989 431 1071
rect 431 -17 489 17
rect 431 527 449 561
rect 431 1071 489 1105
rect 474 215 526 249
rect 474 839 526 873
rect 483 83 517 99
rect 483 133 517 149
rect 483 299 517 301
rect 483 357 517 391
rect 483 425 517 459
rect 483 493 517 527
rect 483 561 517 595
rect 483 629 517 663
rect 483 697 517 731
rect 483 787 517 789
rect 483 939 517 955
rect 483 989 517 1005
rect 523 -17 581 17
rect 523 1071 581 1105
rect 551 527 569 561
rect 560 215 612 249
rect 560 839 612 873
rect 569 17 603 99
rect 569 133 603 149
rect 569 307 603 323
rect 569 357 603 391
rect 569 425 603 459
rect 569 493 603 527
rect 569 561 603 595
rect 569 629 603 663
rect 569 697 603 731
rect 569 765 603 781
rect 569 939 603 955
rect 569 989 603 1071
rect 603 527 621 561
rect 615 -17 673 17
rect 615 1071 673 1105
rect 646 215 698 249
rect 646 839 698 873
rect 655 83 689 99
rect 655 133 689 149
rect 655 299 689 301
rect 655 357 689 391
rect 655 425 689 459
rect 655 493 689 527
rect 655 561 689 595
rect 655 629 689 663
rect 655 697 689 731
rect 655 787 689 789
rect 655 939 689 955
rect 655 989 689 1005
rect 707 -17 765 17
rect 707 1071 765 1105
rect 723 527 741 561
rect 732 215 748 249
rect 732 839 748 873
rect 741 17 775 99
rect 741 133 775 149
rect 741 307 775 323
rect 741 357 775 391
rect 741 425 775 459
rect 741 493 775 527
rect 741 561 775 595
rect 741 629 775 663
rect 741 697 775 731
rect 741 765 775 781
rect 741 939 775 955
rect 741 989 775 1071
rect 783 527 828 561
rect 799 -17 828 17
rect 799 1071 828 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 527 79 561
rect 53 99 87 133
rect 53 955 87 989
rect 121 -17 155 17
rect 121 1071 155 1105
rect 139 99 173 133
rect 139 301 173 335
rect 139 753 173 787
rect 139 955 173 989
rect 213 -17 247 17
rect 213 1071 247 1105
rect 225 99 259 133
rect 225 527 259 561
rect 225 955 259 989
rect 305 -17 339 17
rect 305 1071 339 1105
rect 311 99 345 133
rect 311 301 345 335
rect 311 753 345 787
rect 311 955 345 989
rect 397 -17 431 17
rect 397 99 431 133
rect 397 527 431 561
rect 397 955 431 989
rect 397 1071 431 1105
rect 483 99 517 133
rect 483 301 517 335
rect 483 753 517 787
rect 483 955 517 989
rect 489 -17 523 17
rect 489 1071 523 1105
rect 569 99 603 133
rect 569 527 603 561
rect 569 955 603 989
rect 581 -17 615 17
rect 581 1071 615 1105
rect 655 99 689 133
rect 655 301 689 335
rect 655 753 689 787
rect 655 955 689 989
rect 673 -17 707 17
rect 673 1071 707 1105
rect 741 99 775 133
rect 741 955 775 989
rect 749 527 783 561
rect 765 -17 799 17
rect 765 1071 799 1105
<< metal1 >>
rect 0 -48 828 -17
rect 0 -17 29 17
rect 0 17 828 48
rect 0 496 828 527
rect 0 527 45 561
rect 0 561 828 592
rect 0 1040 828 1071
rect 0 1071 29 1105
rect 0 1105 828 1136
rect 47 48 93 99
rect 47 99 53 133
rect 47 133 93 145
rect 47 943 93 955
rect 47 955 53 989
rect 47 989 93 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 79 527 225 561
rect 87 99 93 133
rect 87 955 93 989
rect 127 295 701 301
rect 127 301 139 335
rect 127 335 701 341
rect 127 747 701 753
rect 127 753 139 787
rect 127 787 701 793
rect 133 87 179 99
rect 133 99 139 133
rect 133 133 179 295
rect 133 793 179 955
rect 133 955 139 989
rect 133 989 179 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 173 99 179 133
rect 173 301 311 335
rect 173 753 311 787
rect 173 955 179 989
rect 219 48 265 99
rect 219 99 225 133
rect 219 133 265 145
rect 219 943 265 955
rect 219 955 225 989
rect 219 989 265 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 259 99 265 133
rect 259 527 397 561
rect 259 955 265 989
rect 305 87 351 99
rect 305 99 311 133
rect 305 133 351 295
rect 305 793 351 955
rect 305 955 311 989
rect 305 989 351 1001
rect 339 -17 397 17
rect 339 1071 397 1105
rect 345 99 351 133
rect 345 301 483 335
rect 345 753 483 787
rect 345 955 351 989
rect 391 48 437 99
rect 391 99 397 133
rect 391 133 437 145
rect 391 943 437 955
rect 391 955 397 989
rect 391 989 437 1040
rect 431 -17 489 17
rect 431 99 437 133
rect 431 527 569 561
rect 431 955 437 989
rect 431 1071 489 1105
rect 477 87 523 99
rect 477 99 483 133
rect 477 133 523 295
rect 477 793 523 955
rect 477 955 483 989
rect 477 989 523 1001
rect 517 99 523 133
rect 517 301 655 335
rect 517 753 655 787
rect 517 955 523 989
rect 523 -17 581 17
rect 523 1071 581 1105
rect 563 48 609 99
rect 563 99 569 133
rect 563 133 609 145
rect 563 943 609 955
rect 563 955 569 989
rect 563 989 609 1040
rect 603 99 609 133
rect 603 527 749 561
rect 603 955 609 989
rect 615 -17 673 17
rect 615 1071 673 1105
rect 649 87 695 99
rect 649 99 655 133
rect 649 133 695 295
rect 649 793 695 955
rect 649 955 655 989
rect 649 989 695 1001
rect 689 99 695 133
rect 689 301 701 335
rect 689 753 701 787
rect 689 955 695 989
rect 707 -17 765 17
rect 707 1071 765 1105
rect 735 48 781 99
rect 735 99 741 133
rect 735 133 781 145
rect 735 943 781 955
rect 735 955 741 989
rect 735 989 781 1040
rect 775 99 781 133
rect 775 955 781 989
rect 783 527 828 561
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
rlabel locali s 397 221 431 255 0 A
port 1 nsew
rlabel locali s 305 357 339 391 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 828 1088
string MASKHINTS_LVTN 0 38 828 203 0 885 828 1050
string MASKHINTS_NPC 0 195 828 269 0 819 828 893
string MASKHINTS_NSDM 0 -38 828 203 0 885 828 1126
string MASKHINTS_PSDM 0 271 828 817
string MASKHINTS_STDCELL 0 0 828 1088
<< end >>
