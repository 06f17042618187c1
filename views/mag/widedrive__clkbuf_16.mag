magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 1142 827
<< scpmos >>
rect 92 311 122 777
rect 190 311 220 544
rect 380 311 410 777
rect 466 311 496 777
rect 552 311 582 777
rect 638 311 668 777
rect 724 311 754 777
rect 810 311 840 777
rect 896 311 926 777
rect 982 311 1012 777
<< nmoslvt >>
rect 92 74 122 158
rect 92 930 122 1014
rect 190 74 220 158
rect 380 74 410 158
rect 380 930 410 1014
rect 466 74 496 158
rect 466 930 496 1014
rect 552 74 582 158
rect 552 930 582 1014
rect 638 74 668 158
rect 638 930 668 1014
rect 724 74 754 158
rect 724 930 754 1014
rect 810 74 840 158
rect 810 930 840 1014
rect 896 74 926 158
rect 896 930 926 1014
rect 982 74 1012 158
rect 982 930 1012 1014
<< ndiff >>
rect 39 74 92 99
rect 39 99 47 133
rect 39 133 92 158
rect 39 930 92 955
rect 39 955 47 989
rect 39 989 92 1014
rect 81 99 92 133
rect 81 955 92 989
rect 122 74 190 99
rect 122 99 133 133
rect 122 133 190 158
rect 122 930 175 955
rect 122 955 133 989
rect 122 989 175 1014
rect 167 99 190 133
rect 167 955 175 989
rect 220 74 273 99
rect 220 99 231 133
rect 220 133 273 158
rect 265 99 273 133
rect 327 74 380 99
rect 327 99 335 133
rect 327 133 380 158
rect 327 930 380 955
rect 327 955 335 989
rect 327 989 380 1014
rect 369 99 380 133
rect 369 955 380 989
rect 410 74 466 99
rect 410 99 421 133
rect 410 133 466 158
rect 410 930 466 955
rect 410 955 421 989
rect 410 989 466 1014
rect 455 99 466 133
rect 455 955 466 989
rect 496 74 552 99
rect 496 99 507 133
rect 496 133 552 158
rect 496 930 552 955
rect 496 955 507 989
rect 496 989 552 1014
rect 541 99 552 133
rect 541 955 552 989
rect 582 74 638 99
rect 582 99 593 133
rect 582 133 638 158
rect 582 930 638 955
rect 582 955 593 989
rect 582 989 638 1014
rect 627 99 638 133
rect 627 955 638 989
rect 668 74 724 99
rect 668 99 679 133
rect 668 133 724 158
rect 668 930 724 955
rect 668 955 679 989
rect 668 989 724 1014
rect 713 99 724 133
rect 713 955 724 989
rect 754 74 810 99
rect 754 99 765 133
rect 754 133 810 158
rect 754 930 810 955
rect 754 955 765 989
rect 754 989 810 1014
rect 799 99 810 133
rect 799 955 810 989
rect 840 74 896 99
rect 840 99 851 133
rect 840 133 896 158
rect 840 930 896 955
rect 840 955 851 989
rect 840 989 896 1014
rect 885 99 896 133
rect 885 955 896 989
rect 926 74 982 99
rect 926 99 937 133
rect 926 133 982 158
rect 926 930 982 955
rect 926 955 937 989
rect 926 989 982 1014
rect 971 99 982 133
rect 971 955 982 989
rect 1012 74 1065 99
rect 1012 99 1023 133
rect 1012 133 1065 158
rect 1012 930 1065 955
rect 1012 955 1023 989
rect 1012 989 1065 1014
rect 1057 99 1065 133
rect 1057 955 1065 989
<< pdiff >>
rect 39 311 92 323
rect 39 323 47 357
rect 39 357 92 391
rect 39 391 47 425
rect 39 425 92 459
rect 39 459 47 493
rect 39 493 92 527
rect 39 527 47 561
rect 39 561 92 595
rect 39 595 47 629
rect 39 629 92 663
rect 39 663 47 697
rect 39 697 92 731
rect 39 731 47 765
rect 39 765 92 777
rect 81 323 92 357
rect 81 391 92 425
rect 81 459 92 493
rect 81 527 92 561
rect 81 595 92 629
rect 81 663 92 697
rect 81 731 92 765
rect 122 311 190 323
rect 122 323 133 357
rect 122 357 190 391
rect 122 391 133 425
rect 122 425 190 459
rect 122 459 133 493
rect 122 493 190 527
rect 122 527 133 561
rect 122 561 175 595
rect 122 595 133 629
rect 122 629 175 663
rect 122 663 133 697
rect 122 697 175 731
rect 122 731 133 765
rect 122 765 175 777
rect 167 323 190 357
rect 167 391 190 425
rect 167 459 190 493
rect 167 527 190 544
rect 167 544 175 561
rect 167 595 175 629
rect 167 663 175 697
rect 167 731 175 765
rect 220 311 273 343
rect 220 343 231 377
rect 220 377 273 411
rect 220 411 231 445
rect 220 445 273 479
rect 220 479 231 513
rect 220 513 273 544
rect 265 343 273 377
rect 265 411 273 445
rect 265 479 273 513
rect 327 311 380 323
rect 327 323 335 357
rect 327 357 380 391
rect 327 391 335 425
rect 327 425 380 459
rect 327 459 335 493
rect 327 493 380 527
rect 327 527 335 561
rect 327 561 380 595
rect 327 595 335 629
rect 327 629 380 663
rect 327 663 335 697
rect 327 697 380 731
rect 327 731 335 765
rect 327 765 380 777
rect 369 323 380 357
rect 369 391 380 425
rect 369 459 380 493
rect 369 527 380 561
rect 369 595 380 629
rect 369 663 380 697
rect 369 731 380 765
rect 410 311 466 323
rect 410 323 421 357
rect 410 357 466 391
rect 410 391 421 425
rect 410 425 466 459
rect 410 459 421 493
rect 410 493 466 527
rect 410 527 421 561
rect 410 561 466 595
rect 410 595 421 629
rect 410 629 466 663
rect 410 663 421 697
rect 410 697 466 731
rect 410 731 421 765
rect 410 765 466 777
rect 455 323 466 357
rect 455 391 466 425
rect 455 459 466 493
rect 455 527 466 561
rect 455 595 466 629
rect 455 663 466 697
rect 455 731 466 765
rect 496 311 552 323
rect 496 323 507 357
rect 496 357 552 391
rect 496 391 507 425
rect 496 425 552 459
rect 496 459 507 493
rect 496 493 552 527
rect 496 527 507 561
rect 496 561 552 595
rect 496 595 507 629
rect 496 629 552 663
rect 496 663 507 697
rect 496 697 552 731
rect 496 731 507 765
rect 496 765 552 777
rect 541 323 552 357
rect 541 391 552 425
rect 541 459 552 493
rect 541 527 552 561
rect 541 595 552 629
rect 541 663 552 697
rect 541 731 552 765
rect 582 311 638 323
rect 582 323 593 357
rect 582 357 638 391
rect 582 391 593 425
rect 582 425 638 459
rect 582 459 593 493
rect 582 493 638 527
rect 582 527 593 561
rect 582 561 638 595
rect 582 595 593 629
rect 582 629 638 663
rect 582 663 593 697
rect 582 697 638 731
rect 582 731 593 765
rect 582 765 638 777
rect 627 323 638 357
rect 627 391 638 425
rect 627 459 638 493
rect 627 527 638 561
rect 627 595 638 629
rect 627 663 638 697
rect 627 731 638 765
rect 668 311 724 323
rect 668 323 679 357
rect 668 357 724 391
rect 668 391 679 425
rect 668 425 724 459
rect 668 459 679 493
rect 668 493 724 527
rect 668 527 679 561
rect 668 561 724 595
rect 668 595 679 629
rect 668 629 724 663
rect 668 663 679 697
rect 668 697 724 731
rect 668 731 679 765
rect 668 765 724 777
rect 713 323 724 357
rect 713 391 724 425
rect 713 459 724 493
rect 713 527 724 561
rect 713 595 724 629
rect 713 663 724 697
rect 713 731 724 765
rect 754 311 810 323
rect 754 323 765 357
rect 754 357 810 391
rect 754 391 765 425
rect 754 425 810 459
rect 754 459 765 493
rect 754 493 810 527
rect 754 527 765 561
rect 754 561 810 595
rect 754 595 765 629
rect 754 629 810 663
rect 754 663 765 697
rect 754 697 810 731
rect 754 731 765 765
rect 754 765 810 777
rect 799 323 810 357
rect 799 391 810 425
rect 799 459 810 493
rect 799 527 810 561
rect 799 595 810 629
rect 799 663 810 697
rect 799 731 810 765
rect 840 311 896 323
rect 840 323 851 357
rect 840 357 896 391
rect 840 391 851 425
rect 840 425 896 459
rect 840 459 851 493
rect 840 493 896 527
rect 840 527 851 561
rect 840 561 896 595
rect 840 595 851 629
rect 840 629 896 663
rect 840 663 851 697
rect 840 697 896 731
rect 840 731 851 765
rect 840 765 896 777
rect 885 323 896 357
rect 885 391 896 425
rect 885 459 896 493
rect 885 527 896 561
rect 885 595 896 629
rect 885 663 896 697
rect 885 731 896 765
rect 926 311 982 323
rect 926 323 937 357
rect 926 357 982 391
rect 926 391 937 425
rect 926 425 982 459
rect 926 459 937 493
rect 926 493 982 527
rect 926 527 937 561
rect 926 561 982 595
rect 926 595 937 629
rect 926 629 982 663
rect 926 663 937 697
rect 926 697 982 731
rect 926 731 937 765
rect 926 765 982 777
rect 971 323 982 357
rect 971 391 982 425
rect 971 459 982 493
rect 971 527 982 561
rect 971 595 982 629
rect 971 663 982 697
rect 971 731 982 765
rect 1012 311 1065 323
rect 1012 323 1023 357
rect 1012 357 1065 391
rect 1012 391 1023 425
rect 1012 425 1065 459
rect 1012 459 1023 493
rect 1012 493 1065 527
rect 1012 527 1023 561
rect 1012 561 1065 595
rect 1012 595 1023 629
rect 1012 629 1065 663
rect 1012 663 1023 697
rect 1012 697 1065 731
rect 1012 731 1023 765
rect 1012 765 1065 777
rect 1057 323 1065 357
rect 1057 391 1065 425
rect 1057 459 1065 493
rect 1057 527 1065 561
rect 1057 595 1065 629
rect 1057 663 1065 697
rect 1057 731 1065 765
<< ndiffc >>
rect 47 99 81 133
rect 47 955 81 989
rect 133 99 167 133
rect 133 955 167 989
rect 231 99 265 133
rect 335 99 369 133
rect 335 955 369 989
rect 421 99 455 133
rect 421 955 455 989
rect 507 99 541 133
rect 507 955 541 989
rect 593 99 627 133
rect 593 955 627 989
rect 679 99 713 133
rect 679 955 713 989
rect 765 99 799 133
rect 765 955 799 989
rect 851 99 885 133
rect 851 955 885 989
rect 937 99 971 133
rect 937 955 971 989
rect 1023 99 1057 133
rect 1023 955 1057 989
<< pdiffc >>
rect 47 323 81 357
rect 47 391 81 425
rect 47 459 81 493
rect 47 527 81 561
rect 47 595 81 629
rect 47 663 81 697
rect 47 731 81 765
rect 133 323 167 357
rect 133 391 167 425
rect 133 459 167 493
rect 133 527 167 561
rect 133 595 167 629
rect 133 663 167 697
rect 133 731 167 765
rect 231 343 265 377
rect 231 411 265 445
rect 231 479 265 513
rect 335 323 369 357
rect 335 391 369 425
rect 335 459 369 493
rect 335 527 369 561
rect 335 595 369 629
rect 335 663 369 697
rect 335 731 369 765
rect 421 323 455 357
rect 421 391 455 425
rect 421 459 455 493
rect 421 527 455 561
rect 421 595 455 629
rect 421 663 455 697
rect 421 731 455 765
rect 507 323 541 357
rect 507 391 541 425
rect 507 459 541 493
rect 507 527 541 561
rect 507 595 541 629
rect 507 663 541 697
rect 507 731 541 765
rect 593 323 627 357
rect 593 391 627 425
rect 593 459 627 493
rect 593 527 627 561
rect 593 595 627 629
rect 593 663 627 697
rect 593 731 627 765
rect 679 323 713 357
rect 679 391 713 425
rect 679 459 713 493
rect 679 527 713 561
rect 679 595 713 629
rect 679 663 713 697
rect 679 731 713 765
rect 765 323 799 357
rect 765 391 799 425
rect 765 459 799 493
rect 765 527 799 561
rect 765 595 799 629
rect 765 663 799 697
rect 765 731 799 765
rect 851 323 885 357
rect 851 391 885 425
rect 851 459 885 493
rect 851 527 885 561
rect 851 595 885 629
rect 851 663 885 697
rect 851 731 885 765
rect 937 323 971 357
rect 937 391 971 425
rect 937 459 971 493
rect 937 527 971 561
rect 937 595 971 629
rect 937 663 971 697
rect 937 731 971 765
rect 1023 323 1057 357
rect 1023 391 1057 425
rect 1023 459 1057 493
rect 1023 527 1057 561
rect 1023 595 1057 629
rect 1023 663 1057 697
rect 1023 731 1057 765
<< poly >>
rect 37 199 232 215
rect 37 215 47 249
rect 37 249 232 265
rect 81 215 232 249
rect 92 48 122 74
rect 92 158 122 199
rect 92 265 122 311
rect 92 777 122 930
rect 92 1014 122 1040
rect 190 48 220 74
rect 190 158 220 199
rect 190 265 220 311
rect 190 544 220 570
rect 368 199 1024 215
rect 368 215 378 249
rect 368 249 1024 265
rect 368 823 1024 839
rect 368 839 378 873
rect 368 873 1024 889
rect 380 48 410 74
rect 380 158 410 199
rect 380 265 410 311
rect 380 777 410 823
rect 380 889 410 930
rect 380 1014 410 1040
rect 412 215 464 249
rect 412 839 464 873
rect 466 48 496 74
rect 466 158 496 199
rect 466 265 496 311
rect 466 777 496 823
rect 466 889 496 930
rect 466 1014 496 1040
rect 498 215 550 249
rect 498 839 550 873
rect 552 48 582 74
rect 552 158 582 199
rect 552 265 582 311
rect 552 777 582 823
rect 552 889 582 930
rect 552 1014 582 1040
rect 584 215 636 249
rect 584 839 636 873
rect 638 48 668 74
rect 638 158 668 199
rect 638 265 668 311
rect 638 777 668 823
rect 638 889 668 930
rect 638 1014 668 1040
rect 670 215 722 249
rect 670 839 722 873
rect 724 48 754 74
rect 724 158 754 199
rect 724 265 754 311
rect 724 777 754 823
rect 724 889 754 930
rect 724 1014 754 1040
rect 756 215 808 249
rect 756 839 808 873
rect 810 48 840 74
rect 810 158 840 199
rect 810 265 840 311
rect 810 777 840 823
rect 810 889 840 930
rect 810 1014 840 1040
rect 842 215 894 249
rect 842 839 894 873
rect 896 48 926 74
rect 896 158 926 199
rect 896 265 926 311
rect 896 777 926 823
rect 896 889 926 930
rect 896 1014 926 1040
rect 928 215 980 249
rect 928 839 980 873
rect 982 48 1012 74
rect 982 158 1012 199
rect 982 265 1012 311
rect 982 777 1012 823
rect 982 889 1012 930
rect 982 1014 1012 1040
rect 1014 215 1024 249
rect 1014 839 1024 873
<< polycont >>
rect 47 215 81 249
rect 378 215 412 249
rect 378 839 412 873
rect 464 215 498 249
rect 464 839 498 873
rect 550 215 584 249
rect 550 839 584 873
rect 636 215 670 249
rect 636 839 670 873
rect 722 215 756 249
rect 722 839 756 873
rect 808 215 842 249
rect 808 839 842 873
rect 894 215 928 249
rect 894 839 928 873
rect 980 215 1014 249
rect 980 839 1014 873
<< locali >>
rect 0 -17 29 17
rect 0 527 42 561
rect 0 1071 29 1105
rect 29 215 47 249
rect 29 249 97 265
rect 47 17 81 99
rect 47 133 81 149
rect 47 307 81 323
rect 47 357 81 391
rect 47 425 81 459
rect 47 493 81 527
rect 47 561 81 595
rect 47 629 81 663
rect 47 697 81 731
rect 47 765 81 781
rect 47 939 81 955
rect 47 989 81 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 81 215 97 249
rect 81 527 99 561
rect 133 83 167 99
rect 133 133 167 215
rect 133 215 378 249
rect 133 249 1030 265
rect 133 265 167 323
rect 133 357 167 391
rect 133 425 167 459
rect 133 493 167 527
rect 133 561 167 595
rect 133 629 167 663
rect 133 697 167 731
rect 133 765 167 823
rect 133 823 1030 839
rect 133 839 378 873
rect 133 873 167 955
rect 133 989 167 1005
rect 155 -17 213 17
rect 155 1071 213 1105
rect 201 527 205 561
rect 231 17 265 99
rect 231 133 265 149
rect 231 327 265 343
rect 231 377 265 411
rect 231 445 265 479
rect 231 513 265 527
rect 239 527 277 561
rect 247 -17 305 17
rect 247 1071 305 1105
rect 311 527 335 561
rect 335 17 369 99
rect 335 133 369 149
rect 335 307 369 323
rect 335 357 369 391
rect 335 425 369 459
rect 335 493 369 527
rect 335 561 369 595
rect 335 629 369 663
rect 335 697 369 731
rect 335 765 369 781
rect 335 939 369 955
rect 335 989 369 1071
rect 339 -17 397 17
rect 339 1071 397 1105
rect 383 527 387 561
rect 412 215 464 249
rect 412 839 464 873
rect 421 83 455 99
rect 421 133 455 149
rect 421 299 455 301
rect 421 357 455 391
rect 421 425 455 459
rect 421 493 455 527
rect 421 561 455 595
rect 421 629 455 663
rect 421 697 455 731
rect 421 787 455 789
rect 421 939 455 955
rect 421 989 455 1005
rect 431 -17 489 17
rect 431 1071 489 1105
rect 489 527 507 561
rect 498 215 550 249
rect 498 839 550 873
rect 507 17 541 99
rect 507 133 541 149
rect 507 307 541 323
rect 507 357 541 391
rect 507 425 541 459
rect 507 493 541 527
rect 507 561 541 595
rect 507 629 541 663
rect 507 697 541 731
rect 507 765 541 781
rect 507 939 541 955
rect 507 989 541 1071
rect 523 -17 581 17
rect 523 1071 581 1105
rect 541 527 559 561
rect 581 357 627 391
rect 584 215 636 249
rect 584 839 636 873
rect 593 83 627 99
rect 593 133 627 149
rect 593 299 627 301
rect 593 425 627 459
rect 593 493 627 527
rect 593 561 627 595
rect 593 629 627 663
rect 593 697 627 731
rect 593 787 627 789
rect 593 939 627 955
rect 593 989 627 1005
rect 615 -17 673 17
rect 615 1071 673 1105
rect 661 527 679 561
rect 670 215 722 249
rect 670 839 722 873
rect 679 17 713 99
rect 679 133 713 149
rect 679 307 713 323
rect 679 357 713 391
rect 679 425 713 459
rect 679 493 713 527
rect 679 561 713 595
rect 679 629 713 663
rect 679 697 713 731
rect 679 765 713 781
rect 679 939 713 955
rect 679 989 713 1071
rect 707 -17 765 17
rect 707 1071 765 1105
rect 713 527 731 561
rect 756 215 808 249
rect 756 839 808 873
rect 765 83 799 99
rect 765 133 799 149
rect 765 299 799 301
rect 765 357 799 391
rect 765 425 799 459
rect 765 493 799 527
rect 765 561 799 595
rect 765 629 799 663
rect 765 697 799 731
rect 765 787 799 789
rect 765 939 799 955
rect 765 989 799 1005
rect 799 -17 857 17
rect 799 1071 857 1105
rect 833 527 851 561
rect 842 215 894 249
rect 842 839 894 873
rect 851 17 885 99
rect 851 133 885 149
rect 851 307 885 323
rect 851 357 885 391
rect 851 425 885 459
rect 851 493 885 527
rect 851 561 885 595
rect 851 629 885 663
rect 851 697 885 731
rect 851 765 885 781
rect 851 939 885 955
rect 851 989 885 1071
rect 885 527 903 561
rect 891 -17 949 17
rect 891 1071 949 1105
rect 928 215 980 249
rect 928 839 980 873
rect 937 83 971 99
rect 937 133 971 149
rect 937 299 971 301
rect 937 357 971 391
rect 937 425 971 459
rect 937 493 971 527
rect 937 561 971 595
rect 937 629 971 663
rect 937 697 971 731
rect 937 787 971 789
rect 937 939 971 955
rect 937 989 971 1005
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1005 527 1023 561
rect 1014 215 1030 249
rect 1014 839 1030 873
rect 1023 17 1057 99
rect 1023 133 1057 149
rect 1023 307 1057 323
rect 1023 357 1057 391
rect 1023 425 1057 459
rect 1023 493 1057 527
rect 1023 561 1057 595
rect 1023 629 1057 663
rect 1023 697 1057 731
rect 1023 765 1057 781
rect 1023 939 1057 955
rect 1023 989 1057 1071
rect 1062 527 1104 561
rect 1075 -17 1104 17
rect 1075 1071 1104 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 42 527 76 561
rect 47 99 81 133
rect 47 955 81 989
rect 121 -17 155 17
rect 121 1071 155 1105
rect 205 527 239 561
rect 213 -17 247 17
rect 213 1071 247 1105
rect 231 99 265 133
rect 277 527 311 561
rect 305 -17 339 17
rect 305 1071 339 1105
rect 335 99 369 133
rect 335 955 369 989
rect 349 527 383 561
rect 397 -17 431 17
rect 397 1071 431 1105
rect 421 99 455 133
rect 421 301 455 335
rect 421 753 455 787
rect 421 955 455 989
rect 489 -17 523 17
rect 489 1071 523 1105
rect 507 99 541 133
rect 507 527 541 561
rect 507 955 541 989
rect 581 -17 615 17
rect 581 1071 615 1105
rect 593 99 627 133
rect 593 301 627 335
rect 593 753 627 787
rect 593 955 627 989
rect 673 -17 707 17
rect 673 1071 707 1105
rect 679 99 713 133
rect 679 527 713 561
rect 679 955 713 989
rect 765 -17 799 17
rect 765 99 799 133
rect 765 301 799 335
rect 765 753 799 787
rect 765 955 799 989
rect 765 1071 799 1105
rect 851 99 885 133
rect 851 527 885 561
rect 851 955 885 989
rect 857 -17 891 17
rect 857 1071 891 1105
rect 937 99 971 133
rect 937 301 971 335
rect 937 753 971 787
rect 937 955 971 989
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1023 99 1057 133
rect 1023 955 1057 989
rect 1028 527 1062 561
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
<< metal1 >>
rect 0 -48 1104 -17
rect 0 -17 29 17
rect 0 17 1104 48
rect 0 496 1104 527
rect 0 527 42 561
rect 0 561 1104 592
rect 0 1040 1104 1071
rect 0 1071 29 1105
rect 0 1105 1104 1136
rect 41 48 87 99
rect 41 99 47 133
rect 41 133 87 145
rect 41 943 87 955
rect 41 955 47 989
rect 41 989 87 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 76 527 205 561
rect 81 99 87 133
rect 81 955 87 989
rect 155 -17 213 17
rect 155 1071 213 1105
rect 225 48 271 99
rect 225 99 231 133
rect 225 133 271 145
rect 239 527 277 561
rect 247 -17 305 17
rect 247 1071 305 1105
rect 265 99 271 133
rect 311 527 349 561
rect 329 48 375 99
rect 329 99 335 133
rect 329 133 375 145
rect 329 943 375 955
rect 329 955 335 989
rect 329 989 375 1040
rect 339 -17 397 17
rect 339 1071 397 1105
rect 369 99 375 133
rect 369 955 375 989
rect 383 527 507 561
rect 409 295 983 301
rect 409 301 421 335
rect 409 335 983 341
rect 409 747 983 753
rect 409 753 421 787
rect 409 787 983 793
rect 415 87 461 99
rect 415 99 421 133
rect 415 133 461 295
rect 415 793 461 955
rect 415 955 421 989
rect 415 989 461 1001
rect 431 -17 489 17
rect 431 1071 489 1105
rect 455 99 461 133
rect 455 301 593 335
rect 455 753 593 787
rect 455 955 461 989
rect 501 48 547 99
rect 501 99 507 133
rect 501 133 547 145
rect 501 943 547 955
rect 501 955 507 989
rect 501 989 547 1040
rect 523 -17 581 17
rect 523 1071 581 1105
rect 541 99 547 133
rect 541 527 679 561
rect 541 955 547 989
rect 587 87 633 99
rect 587 99 593 133
rect 587 133 633 295
rect 587 793 633 955
rect 587 955 593 989
rect 587 989 633 1001
rect 615 -17 673 17
rect 615 1071 673 1105
rect 627 99 633 133
rect 627 301 765 335
rect 627 753 765 787
rect 627 955 633 989
rect 673 48 719 99
rect 673 99 679 133
rect 673 133 719 145
rect 673 943 719 955
rect 673 955 679 989
rect 673 989 719 1040
rect 707 -17 765 17
rect 707 1071 765 1105
rect 713 99 719 133
rect 713 527 851 561
rect 713 955 719 989
rect 759 87 805 99
rect 759 99 765 133
rect 759 133 805 295
rect 759 793 805 955
rect 759 955 765 989
rect 759 989 805 1001
rect 799 -17 857 17
rect 799 99 805 133
rect 799 301 937 335
rect 799 753 937 787
rect 799 955 805 989
rect 799 1071 857 1105
rect 845 48 891 99
rect 845 99 851 133
rect 845 133 891 145
rect 845 943 891 955
rect 845 955 851 989
rect 845 989 891 1040
rect 885 99 891 133
rect 885 527 1028 561
rect 885 955 891 989
rect 891 -17 949 17
rect 891 1071 949 1105
rect 931 87 977 99
rect 931 99 937 133
rect 931 133 977 295
rect 931 793 977 955
rect 931 955 937 989
rect 931 989 977 1001
rect 971 99 977 133
rect 971 301 983 335
rect 971 753 983 787
rect 971 955 977 989
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1017 48 1063 99
rect 1017 99 1023 133
rect 1017 133 1063 145
rect 1017 943 1063 955
rect 1017 955 1023 989
rect 1017 989 1063 1040
rect 1057 99 1063 133
rect 1057 955 1063 989
rect 1062 527 1104 561
rect 1075 -17 1104 17
rect 1075 1071 1104 1105
<< labels >>
rlabel metal1 s 0 -48 1104 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 1104 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 1104 592 0 VPWR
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
string FIXED_BBOX 0 0 1104 1088
string MASKHINTS_LVTN 0 38 1104 203 0 885 1104 1050
string MASKHINTS_NPC 0 195 1104 269 0 819 1104 893
string MASKHINTS_NSDM 0 -38 1104 203 0 885 1104 1126
string MASKHINTS_PSDM 0 271 1104 817
string MASKHINTS_STDCELL 0 0 1104 1088
<< end >>
