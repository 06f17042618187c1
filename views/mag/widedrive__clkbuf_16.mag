magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 1142 827
<< scpmos >>
rect 98 345 128 743
rect 184 345 214 743
rect 374 311 404 777
rect 460 311 490 777
rect 546 311 576 777
rect 632 311 662 777
rect 718 311 748 777
rect 804 311 834 777
rect 890 311 920 777
rect 976 311 1006 777
<< nmoslvt >>
rect 98 74 128 158
rect 98 930 128 1014
rect 184 74 214 158
rect 184 930 214 1014
rect 374 74 404 158
rect 374 930 404 1014
rect 460 74 490 158
rect 460 930 490 1014
rect 546 74 576 158
rect 546 930 576 1014
rect 632 74 662 158
rect 632 930 662 1014
rect 718 74 748 158
rect 718 930 748 1014
rect 804 74 834 158
rect 804 930 834 1014
rect 890 74 920 158
rect 890 930 920 1014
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
rect 214 74 267 99
rect 214 99 225 133
rect 214 133 267 158
rect 214 930 267 955
rect 214 955 225 989
rect 214 989 267 1014
rect 259 99 267 133
rect 259 955 267 989
rect 321 74 374 99
rect 321 99 329 133
rect 321 133 374 158
rect 321 930 374 955
rect 321 955 329 989
rect 321 989 374 1014
rect 363 99 374 133
rect 363 955 374 989
rect 404 74 460 99
rect 404 99 415 133
rect 404 133 460 158
rect 404 930 460 955
rect 404 955 415 989
rect 404 989 460 1014
rect 449 99 460 133
rect 449 955 460 989
rect 490 74 546 99
rect 490 99 501 133
rect 490 133 546 158
rect 490 930 546 955
rect 490 955 501 989
rect 490 989 546 1014
rect 535 99 546 133
rect 535 955 546 989
rect 576 74 632 99
rect 576 99 587 133
rect 576 133 632 158
rect 576 930 632 955
rect 576 955 587 989
rect 576 989 632 1014
rect 621 99 632 133
rect 621 955 632 989
rect 662 74 718 99
rect 662 99 673 133
rect 662 133 718 158
rect 662 930 718 955
rect 662 955 673 989
rect 662 989 718 1014
rect 707 99 718 133
rect 707 955 718 989
rect 748 74 804 99
rect 748 99 759 133
rect 748 133 804 158
rect 748 930 804 955
rect 748 955 759 989
rect 748 989 804 1014
rect 793 99 804 133
rect 793 955 804 989
rect 834 74 890 99
rect 834 99 845 133
rect 834 133 890 158
rect 834 930 890 955
rect 834 955 845 989
rect 834 989 890 1014
rect 879 99 890 133
rect 879 955 890 989
rect 920 74 973 99
rect 920 99 931 133
rect 920 133 973 158
rect 920 930 973 955
rect 920 955 931 989
rect 920 989 973 1014
rect 965 99 973 133
rect 965 955 973 989
<< pdiff >>
rect 45 345 98 357
rect 45 357 53 391
rect 45 391 98 425
rect 45 425 53 459
rect 45 459 98 493
rect 45 493 53 527
rect 45 527 98 561
rect 45 561 53 595
rect 45 595 98 629
rect 45 629 53 663
rect 45 663 98 697
rect 45 697 53 731
rect 45 731 98 743
rect 87 357 98 391
rect 87 425 98 459
rect 87 493 98 527
rect 87 561 98 595
rect 87 629 98 663
rect 87 697 98 731
rect 128 345 184 357
rect 128 357 139 391
rect 128 391 184 425
rect 128 425 139 459
rect 128 459 184 493
rect 128 493 139 527
rect 128 527 184 561
rect 128 561 139 595
rect 128 595 184 629
rect 128 629 139 663
rect 128 663 184 697
rect 128 697 139 731
rect 128 731 184 743
rect 173 357 184 391
rect 173 425 184 459
rect 173 493 184 527
rect 173 561 184 595
rect 173 629 184 663
rect 173 697 184 731
rect 214 345 267 357
rect 214 357 225 391
rect 214 391 267 425
rect 214 425 225 459
rect 214 459 267 493
rect 214 493 225 527
rect 214 527 267 561
rect 214 561 225 595
rect 214 595 267 629
rect 214 629 225 663
rect 214 663 267 697
rect 214 697 225 731
rect 214 731 267 743
rect 259 357 267 391
rect 259 425 267 459
rect 259 493 267 527
rect 259 561 267 595
rect 259 629 267 663
rect 259 697 267 731
rect 321 311 374 323
rect 321 323 329 357
rect 321 357 374 391
rect 321 391 329 425
rect 321 425 374 459
rect 321 459 329 493
rect 321 493 374 527
rect 321 527 329 561
rect 321 561 374 595
rect 321 595 329 629
rect 321 629 374 663
rect 321 663 329 697
rect 321 697 374 731
rect 321 731 329 765
rect 321 765 374 777
rect 363 323 374 357
rect 363 391 374 425
rect 363 459 374 493
rect 363 527 374 561
rect 363 595 374 629
rect 363 663 374 697
rect 363 731 374 765
rect 404 311 460 323
rect 404 323 415 357
rect 404 357 460 391
rect 404 391 415 425
rect 404 425 460 459
rect 404 459 415 493
rect 404 493 460 527
rect 404 527 415 561
rect 404 561 460 595
rect 404 595 415 629
rect 404 629 460 663
rect 404 663 415 697
rect 404 697 460 731
rect 404 731 415 765
rect 404 765 460 777
rect 449 323 460 357
rect 449 391 460 425
rect 449 459 460 493
rect 449 527 460 561
rect 449 595 460 629
rect 449 663 460 697
rect 449 731 460 765
rect 490 311 546 323
rect 490 323 501 357
rect 490 357 546 391
rect 490 391 501 425
rect 490 425 546 459
rect 490 459 501 493
rect 490 493 546 527
rect 490 527 501 561
rect 490 561 546 595
rect 490 595 501 629
rect 490 629 546 663
rect 490 663 501 697
rect 490 697 546 731
rect 490 731 501 765
rect 490 765 546 777
rect 535 323 546 357
rect 535 391 546 425
rect 535 459 546 493
rect 535 527 546 561
rect 535 595 546 629
rect 535 663 546 697
rect 535 731 546 765
rect 576 311 632 323
rect 576 323 587 357
rect 576 357 632 391
rect 576 391 587 425
rect 576 425 632 459
rect 576 459 587 493
rect 576 493 632 527
rect 576 527 587 561
rect 576 561 632 595
rect 576 595 587 629
rect 576 629 632 663
rect 576 663 587 697
rect 576 697 632 731
rect 576 731 587 765
rect 576 765 632 777
rect 621 323 632 357
rect 621 391 632 425
rect 621 459 632 493
rect 621 527 632 561
rect 621 595 632 629
rect 621 663 632 697
rect 621 731 632 765
rect 662 311 718 323
rect 662 323 673 357
rect 662 357 718 391
rect 662 391 673 425
rect 662 425 718 459
rect 662 459 673 493
rect 662 493 718 527
rect 662 527 673 561
rect 662 561 718 595
rect 662 595 673 629
rect 662 629 718 663
rect 662 663 673 697
rect 662 697 718 731
rect 662 731 673 765
rect 662 765 718 777
rect 707 323 718 357
rect 707 391 718 425
rect 707 459 718 493
rect 707 527 718 561
rect 707 595 718 629
rect 707 663 718 697
rect 707 731 718 765
rect 748 311 804 323
rect 748 323 759 357
rect 748 357 804 391
rect 748 391 759 425
rect 748 425 804 459
rect 748 459 759 493
rect 748 493 804 527
rect 748 527 759 561
rect 748 561 804 595
rect 748 595 759 629
rect 748 629 804 663
rect 748 663 759 697
rect 748 697 804 731
rect 748 731 759 765
rect 748 765 804 777
rect 793 323 804 357
rect 793 391 804 425
rect 793 459 804 493
rect 793 527 804 561
rect 793 595 804 629
rect 793 663 804 697
rect 793 731 804 765
rect 834 311 890 323
rect 834 323 845 357
rect 834 357 890 391
rect 834 391 845 425
rect 834 425 890 459
rect 834 459 845 493
rect 834 493 890 527
rect 834 527 845 561
rect 834 561 890 595
rect 834 595 845 629
rect 834 629 890 663
rect 834 663 845 697
rect 834 697 890 731
rect 834 731 845 765
rect 834 765 890 777
rect 879 323 890 357
rect 879 391 890 425
rect 879 459 890 493
rect 879 527 890 561
rect 879 595 890 629
rect 879 663 890 697
rect 879 731 890 765
rect 920 311 976 323
rect 920 323 931 357
rect 920 357 976 391
rect 920 391 931 425
rect 920 425 976 459
rect 920 459 931 493
rect 920 493 976 527
rect 920 527 931 561
rect 920 561 976 595
rect 920 595 931 629
rect 920 629 976 663
rect 920 663 931 697
rect 920 697 976 731
rect 920 731 931 765
rect 920 765 976 777
rect 965 323 976 357
rect 965 391 976 425
rect 965 459 976 493
rect 965 527 976 561
rect 965 595 976 629
rect 965 663 976 697
rect 965 731 976 765
rect 1006 311 1059 323
rect 1006 323 1017 357
rect 1006 357 1059 391
rect 1006 391 1017 425
rect 1006 425 1059 459
rect 1006 459 1017 493
rect 1006 493 1059 527
rect 1006 527 1017 561
rect 1006 561 1059 595
rect 1006 595 1017 629
rect 1006 629 1059 663
rect 1006 663 1017 697
rect 1006 697 1059 731
rect 1006 731 1017 765
rect 1006 765 1059 777
rect 1051 323 1059 357
rect 1051 391 1059 425
rect 1051 459 1059 493
rect 1051 527 1059 561
rect 1051 595 1059 629
rect 1051 663 1059 697
rect 1051 731 1059 765
<< ndiffc >>
rect 53 99 87 133
rect 53 955 87 989
rect 139 99 173 133
rect 139 955 173 989
rect 225 99 259 133
rect 225 955 259 989
rect 329 99 363 133
rect 329 955 363 989
rect 415 99 449 133
rect 415 955 449 989
rect 501 99 535 133
rect 501 955 535 989
rect 587 99 621 133
rect 587 955 621 989
rect 673 99 707 133
rect 673 955 707 989
rect 759 99 793 133
rect 759 955 793 989
rect 845 99 879 133
rect 845 955 879 989
rect 931 99 965 133
rect 931 955 965 989
<< pdiffc >>
rect 53 357 87 391
rect 53 425 87 459
rect 53 493 87 527
rect 53 561 87 595
rect 53 629 87 663
rect 53 697 87 731
rect 139 357 173 391
rect 139 425 173 459
rect 139 493 173 527
rect 139 561 173 595
rect 139 629 173 663
rect 139 697 173 731
rect 225 357 259 391
rect 225 425 259 459
rect 225 493 259 527
rect 225 561 259 595
rect 225 629 259 663
rect 225 697 259 731
rect 329 323 363 357
rect 329 391 363 425
rect 329 459 363 493
rect 329 527 363 561
rect 329 595 363 629
rect 329 663 363 697
rect 329 731 363 765
rect 415 323 449 357
rect 415 391 449 425
rect 415 459 449 493
rect 415 527 449 561
rect 415 595 449 629
rect 415 663 449 697
rect 415 731 449 765
rect 501 323 535 357
rect 501 391 535 425
rect 501 459 535 493
rect 501 527 535 561
rect 501 595 535 629
rect 501 663 535 697
rect 501 731 535 765
rect 587 323 621 357
rect 587 391 621 425
rect 587 459 621 493
rect 587 527 621 561
rect 587 595 621 629
rect 587 663 621 697
rect 587 731 621 765
rect 673 323 707 357
rect 673 391 707 425
rect 673 459 707 493
rect 673 527 707 561
rect 673 595 707 629
rect 673 663 707 697
rect 673 731 707 765
rect 759 323 793 357
rect 759 391 793 425
rect 759 459 793 493
rect 759 527 793 561
rect 759 595 793 629
rect 759 663 793 697
rect 759 731 793 765
rect 845 323 879 357
rect 845 391 879 425
rect 845 459 879 493
rect 845 527 879 561
rect 845 595 879 629
rect 845 663 879 697
rect 845 731 879 765
rect 931 323 965 357
rect 931 391 965 425
rect 931 459 965 493
rect 931 527 965 561
rect 931 595 965 629
rect 931 663 965 697
rect 931 731 965 765
rect 1017 323 1051 357
rect 1017 391 1051 425
rect 1017 459 1051 493
rect 1017 527 1051 561
rect 1017 595 1051 629
rect 1017 663 1051 697
rect 1017 731 1051 765
<< poly >>
rect 43 199 226 215
rect 43 215 53 249
rect 43 249 226 265
rect 86 823 226 889
rect 87 215 226 249
rect 98 48 128 74
rect 98 158 128 199
rect 98 265 128 345
rect 98 743 128 823
rect 98 889 128 930
rect 98 1014 128 1040
rect 184 48 214 74
rect 184 158 214 199
rect 184 265 214 345
rect 184 743 214 823
rect 184 889 214 930
rect 184 1014 214 1040
rect 362 199 1018 215
rect 362 215 372 249
rect 362 249 1018 265
rect 362 823 1018 839
rect 362 839 372 873
rect 362 873 1018 889
rect 374 48 404 74
rect 374 158 404 199
rect 374 265 404 311
rect 374 777 404 823
rect 374 889 404 930
rect 374 1014 404 1040
rect 406 215 458 249
rect 406 839 458 873
rect 460 48 490 74
rect 460 158 490 199
rect 460 265 490 311
rect 460 777 490 823
rect 460 889 490 930
rect 460 1014 490 1040
rect 492 215 544 249
rect 492 839 544 873
rect 546 48 576 74
rect 546 158 576 199
rect 546 265 576 311
rect 546 777 576 823
rect 546 889 576 930
rect 546 1014 576 1040
rect 578 215 630 249
rect 578 839 630 873
rect 632 48 662 74
rect 632 158 662 199
rect 632 265 662 311
rect 632 777 662 823
rect 632 889 662 930
rect 632 1014 662 1040
rect 664 215 716 249
rect 664 839 716 873
rect 718 48 748 74
rect 718 158 748 199
rect 718 265 748 311
rect 718 777 748 823
rect 718 889 748 930
rect 718 1014 748 1040
rect 750 215 802 249
rect 750 839 802 873
rect 804 48 834 74
rect 804 158 834 199
rect 804 265 834 311
rect 804 777 834 823
rect 804 889 834 930
rect 804 1014 834 1040
rect 836 215 888 249
rect 836 839 888 873
rect 890 48 920 74
rect 890 158 920 199
rect 890 265 920 311
rect 890 777 920 823
rect 890 889 920 930
rect 890 1014 920 1040
rect 922 215 974 249
rect 922 839 974 873
rect 976 265 1006 311
rect 976 777 1006 823
rect 1008 215 1018 249
rect 1008 839 1018 873
<< polycont >>
rect 53 215 87 249
rect 372 215 406 249
rect 372 839 406 873
rect 458 215 492 249
rect 458 839 492 873
rect 544 215 578 249
rect 544 839 578 873
rect 630 215 664 249
rect 630 839 664 873
rect 716 215 750 249
rect 716 839 750 873
rect 802 215 836 249
rect 802 839 836 873
rect 888 215 922 249
rect 888 839 922 873
rect 974 215 1008 249
rect 974 839 1008 873
<< locali >>
rect 0 -17 29 17
rect 0 527 45 561
rect 0 1071 29 1105
rect 29 215 53 249
rect 29 249 103 265
rect 53 17 87 99
rect 53 133 87 149
rect 53 341 87 357
rect 53 391 87 425
rect 53 459 87 493
rect 53 595 87 629
rect 53 663 87 697
rect 53 731 87 747
rect 53 939 87 955
rect 53 989 87 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 79 527 105 561
rect 87 215 103 249
rect 139 83 173 99
rect 139 133 173 215
rect 139 215 372 249
rect 139 249 1024 265
rect 139 265 173 357
rect 139 391 173 425
rect 139 459 173 493
rect 139 527 173 561
rect 139 595 173 629
rect 139 663 173 697
rect 139 731 173 823
rect 139 823 1024 839
rect 139 839 372 873
rect 139 873 173 955
rect 139 989 173 1005
rect 155 -17 213 17
rect 155 1071 213 1105
rect 207 527 241 561
rect 225 17 259 99
rect 225 133 259 149
rect 225 341 259 357
rect 225 391 259 425
rect 225 459 259 493
rect 225 595 259 629
rect 225 663 259 697
rect 225 731 259 747
rect 225 939 259 955
rect 225 989 259 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 275 527 313 561
rect 329 17 363 99
rect 329 133 363 149
rect 329 307 363 323
rect 329 357 363 391
rect 329 425 363 459
rect 329 493 363 527
rect 329 561 363 595
rect 329 629 363 663
rect 329 697 363 731
rect 329 765 363 781
rect 329 939 363 955
rect 329 989 363 1071
rect 339 -17 397 17
rect 339 1071 397 1105
rect 363 527 381 561
rect 406 215 458 249
rect 406 839 458 873
rect 415 83 449 99
rect 415 133 449 149
rect 415 299 449 301
rect 415 357 449 391
rect 415 425 449 459
rect 415 493 449 527
rect 415 561 449 595
rect 415 629 449 663
rect 415 697 449 731
rect 415 787 449 789
rect 415 939 449 955
rect 415 989 449 1005
rect 431 -17 489 17
rect 431 1071 489 1105
rect 483 527 501 561
rect 492 215 544 249
rect 492 839 544 873
rect 501 17 535 99
rect 501 133 535 149
rect 501 307 535 323
rect 501 357 535 391
rect 501 425 535 459
rect 501 493 535 527
rect 501 561 535 595
rect 501 629 535 663
rect 501 697 535 731
rect 501 765 535 781
rect 501 939 535 955
rect 501 989 535 1071
rect 523 -17 581 17
rect 523 1071 581 1105
rect 535 527 553 561
rect 578 215 630 249
rect 578 839 630 873
rect 581 357 621 391
rect 587 83 621 99
rect 587 133 621 149
rect 587 299 621 301
rect 587 425 621 459
rect 587 493 621 527
rect 587 561 621 595
rect 587 629 621 663
rect 587 697 621 731
rect 587 787 621 789
rect 587 939 621 955
rect 587 989 621 1005
rect 615 -17 673 17
rect 615 1071 673 1105
rect 655 527 673 561
rect 664 215 716 249
rect 664 839 716 873
rect 673 17 707 99
rect 673 133 707 149
rect 673 307 707 323
rect 673 357 707 391
rect 673 425 707 459
rect 673 493 707 527
rect 673 561 707 595
rect 673 629 707 663
rect 673 697 707 731
rect 673 765 707 781
rect 673 939 707 955
rect 673 989 707 1071
rect 707 -17 765 17
rect 707 527 725 561
rect 707 1071 765 1105
rect 750 215 802 249
rect 750 839 802 873
rect 759 83 793 99
rect 759 133 793 149
rect 759 299 793 301
rect 759 357 793 391
rect 759 425 793 459
rect 759 493 793 527
rect 759 561 793 595
rect 759 629 793 663
rect 759 697 793 731
rect 759 787 793 789
rect 759 939 793 955
rect 759 989 793 1005
rect 799 -17 857 17
rect 799 1071 857 1105
rect 827 527 845 561
rect 836 215 888 249
rect 836 839 888 873
rect 845 17 879 99
rect 845 133 879 149
rect 845 307 879 323
rect 845 357 879 391
rect 845 425 879 459
rect 845 493 879 527
rect 845 561 879 595
rect 845 629 879 663
rect 845 697 879 731
rect 845 765 879 781
rect 845 939 879 955
rect 845 989 879 1071
rect 879 527 897 561
rect 891 -17 949 17
rect 891 1071 949 1105
rect 922 215 974 249
rect 922 839 974 873
rect 931 83 965 99
rect 931 133 965 149
rect 931 299 965 301
rect 931 357 965 391
rect 931 425 965 459
rect 931 493 965 527
rect 931 561 965 595
rect 931 629 965 663
rect 931 697 965 731
rect 931 787 965 789
rect 931 939 965 955
rect 931 989 965 1005
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 999 527 1017 561
rect 1008 215 1024 249
rect 1008 839 1024 873
rect 1017 307 1051 323
rect 1017 357 1051 391
rect 1017 425 1051 459
rect 1017 493 1051 527
rect 1017 561 1051 595
rect 1017 629 1051 663
rect 1017 697 1051 731
rect 1017 765 1051 781
rect 1059 527 1104 561
rect 1075 -17 1104 17
rect 1075 1071 1104 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 527 79 561
rect 53 99 87 133
rect 53 955 87 989
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 225 99 259 133
rect 225 955 259 989
rect 241 527 275 561
rect 305 -17 339 17
rect 305 1071 339 1105
rect 313 527 347 561
rect 329 99 363 133
rect 329 955 363 989
rect 397 -17 431 17
rect 397 1071 431 1105
rect 415 99 449 133
rect 415 301 449 335
rect 415 753 449 787
rect 415 955 449 989
rect 489 -17 523 17
rect 489 1071 523 1105
rect 501 99 535 133
rect 501 527 535 561
rect 501 955 535 989
rect 581 -17 615 17
rect 581 1071 615 1105
rect 587 99 621 133
rect 587 301 621 335
rect 587 753 621 787
rect 587 955 621 989
rect 673 -17 707 17
rect 673 99 707 133
rect 673 527 707 561
rect 673 955 707 989
rect 673 1071 707 1105
rect 759 99 793 133
rect 759 301 793 335
rect 759 753 793 787
rect 759 955 793 989
rect 765 -17 799 17
rect 765 1071 799 1105
rect 845 99 879 133
rect 845 527 879 561
rect 845 955 879 989
rect 857 -17 891 17
rect 857 1071 891 1105
rect 931 99 965 133
rect 931 301 965 335
rect 931 753 965 787
rect 931 955 965 989
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1025 527 1059 561
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
<< metal1 >>
rect 0 -48 1104 -17
rect 0 -17 29 17
rect 0 17 1104 48
rect 0 496 1104 527
rect 0 527 45 561
rect 0 561 1104 592
rect 0 1040 1104 1071
rect 0 1071 29 1105
rect 0 1105 1104 1136
rect 47 48 93 99
rect 47 99 53 133
rect 47 133 93 145
rect 47 943 93 955
rect 47 955 53 989
rect 47 989 93 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 79 527 241 561
rect 87 99 93 133
rect 87 955 93 989
rect 155 -17 213 17
rect 155 1071 213 1105
rect 219 48 265 99
rect 219 99 225 133
rect 219 133 265 145
rect 219 943 265 955
rect 219 955 225 989
rect 219 989 265 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 259 99 265 133
rect 259 955 265 989
rect 275 527 313 561
rect 323 48 369 99
rect 323 99 329 133
rect 323 133 369 145
rect 323 943 369 955
rect 323 955 329 989
rect 323 989 369 1040
rect 339 -17 397 17
rect 339 1071 397 1105
rect 347 527 501 561
rect 363 99 369 133
rect 363 955 369 989
rect 403 295 977 301
rect 403 301 415 335
rect 403 335 977 341
rect 403 747 977 753
rect 403 753 415 787
rect 403 787 977 793
rect 409 87 455 99
rect 409 99 415 133
rect 409 133 455 295
rect 409 793 455 955
rect 409 955 415 989
rect 409 989 455 1001
rect 431 -17 489 17
rect 431 1071 489 1105
rect 449 99 455 133
rect 449 301 587 335
rect 449 753 587 787
rect 449 955 455 989
rect 495 48 541 99
rect 495 99 501 133
rect 495 133 541 145
rect 495 943 541 955
rect 495 955 501 989
rect 495 989 541 1040
rect 523 -17 581 17
rect 523 1071 581 1105
rect 535 99 541 133
rect 535 527 673 561
rect 535 955 541 989
rect 581 87 627 99
rect 581 99 587 133
rect 581 133 627 295
rect 581 793 627 955
rect 581 955 587 989
rect 581 989 627 1001
rect 615 -17 673 17
rect 615 1071 673 1105
rect 621 99 627 133
rect 621 301 759 335
rect 621 753 759 787
rect 621 955 627 989
rect 667 48 713 99
rect 667 99 673 133
rect 667 133 713 145
rect 667 943 713 955
rect 667 955 673 989
rect 667 989 713 1040
rect 707 -17 765 17
rect 707 99 713 133
rect 707 527 845 561
rect 707 955 713 989
rect 707 1071 765 1105
rect 753 87 799 99
rect 753 99 759 133
rect 753 133 799 295
rect 753 793 799 955
rect 753 955 759 989
rect 753 989 799 1001
rect 793 99 799 133
rect 793 301 931 335
rect 793 753 931 787
rect 793 955 799 989
rect 799 -17 857 17
rect 799 1071 857 1105
rect 839 48 885 99
rect 839 99 845 133
rect 839 133 885 145
rect 839 943 885 955
rect 839 955 845 989
rect 839 989 885 1040
rect 879 99 885 133
rect 879 527 1025 561
rect 879 955 885 989
rect 891 -17 949 17
rect 891 1071 949 1105
rect 925 87 971 99
rect 925 99 931 133
rect 925 133 971 295
rect 925 793 971 955
rect 925 955 931 989
rect 925 989 971 1001
rect 965 99 971 133
rect 965 301 977 335
rect 965 753 977 787
rect 965 955 971 989
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1059 527 1104 561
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
