magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 1602 827
<< scpmos >>
rect 116 387 146 701
rect 202 387 232 701
rect 288 387 318 701
rect 374 387 404 701
rect 460 387 490 701
rect 546 387 576 701
rect 632 387 662 701
rect 718 387 748 701
rect 804 387 834 701
rect 890 387 920 701
rect 976 387 1006 701
rect 1062 387 1092 701
rect 1148 387 1178 701
rect 1234 387 1264 701
rect 1320 387 1350 701
rect 1418 387 1448 544
<< nmoslvt >>
rect 116 74 146 167
rect 116 921 146 1014
rect 202 74 232 167
rect 202 921 232 1014
rect 288 74 318 167
rect 288 921 318 1014
rect 374 74 404 167
rect 374 921 404 1014
rect 460 74 490 167
rect 460 921 490 1014
rect 546 74 576 167
rect 546 921 576 1014
rect 632 74 662 167
rect 632 921 662 1014
rect 718 74 748 167
rect 718 921 748 1014
rect 804 74 834 167
rect 804 921 834 1014
rect 890 74 920 167
rect 890 921 920 1014
rect 976 74 1006 167
rect 976 921 1006 1014
rect 1062 74 1092 167
rect 1062 921 1092 1014
rect 1148 74 1178 167
rect 1148 921 1178 1014
rect 1234 74 1264 167
rect 1234 921 1264 1014
rect 1320 74 1350 167
rect 1320 921 1350 1014
rect 1418 74 1448 167
<< ndiff >>
rect 63 74 116 103
rect 63 103 71 137
rect 63 137 116 167
rect 63 921 116 951
rect 63 951 71 985
rect 63 985 116 1014
rect 105 103 116 137
rect 105 951 116 985
rect 146 74 202 103
rect 146 103 157 137
rect 146 137 202 167
rect 146 921 202 951
rect 146 951 157 985
rect 146 985 202 1014
rect 191 103 202 137
rect 191 951 202 985
rect 232 74 288 103
rect 232 103 243 137
rect 232 137 288 167
rect 232 921 288 951
rect 232 951 243 985
rect 232 985 288 1014
rect 277 103 288 137
rect 277 951 288 985
rect 318 74 374 103
rect 318 103 329 137
rect 318 137 374 167
rect 318 921 374 951
rect 318 951 329 985
rect 318 985 374 1014
rect 363 103 374 137
rect 363 951 374 985
rect 404 74 460 103
rect 404 103 415 137
rect 404 137 460 167
rect 404 921 460 951
rect 404 951 415 985
rect 404 985 460 1014
rect 449 103 460 137
rect 449 951 460 985
rect 490 74 546 103
rect 490 103 501 137
rect 490 137 546 167
rect 490 921 546 951
rect 490 951 501 985
rect 490 985 546 1014
rect 535 103 546 137
rect 535 951 546 985
rect 576 74 632 103
rect 576 103 587 137
rect 576 137 632 167
rect 576 921 632 951
rect 576 951 587 985
rect 576 985 632 1014
rect 621 103 632 137
rect 621 951 632 985
rect 662 74 718 103
rect 662 103 673 137
rect 662 137 718 167
rect 662 921 718 951
rect 662 951 673 985
rect 662 985 718 1014
rect 707 103 718 137
rect 707 951 718 985
rect 748 74 804 103
rect 748 103 759 137
rect 748 137 804 167
rect 748 921 804 951
rect 748 951 759 985
rect 748 985 804 1014
rect 793 103 804 137
rect 793 951 804 985
rect 834 74 890 103
rect 834 103 845 137
rect 834 137 890 167
rect 834 921 890 951
rect 834 951 845 985
rect 834 985 890 1014
rect 879 103 890 137
rect 879 951 890 985
rect 920 74 976 103
rect 920 103 931 137
rect 920 137 976 167
rect 920 921 976 951
rect 920 951 931 985
rect 920 985 976 1014
rect 965 103 976 137
rect 965 951 976 985
rect 1006 74 1062 103
rect 1006 103 1017 137
rect 1006 137 1062 167
rect 1006 921 1062 951
rect 1006 951 1017 985
rect 1006 985 1062 1014
rect 1051 103 1062 137
rect 1051 951 1062 985
rect 1092 74 1148 103
rect 1092 103 1103 137
rect 1092 137 1148 167
rect 1092 921 1148 951
rect 1092 951 1103 985
rect 1092 985 1148 1014
rect 1137 103 1148 137
rect 1137 951 1148 985
rect 1178 74 1234 103
rect 1178 103 1189 137
rect 1178 137 1234 167
rect 1178 921 1234 951
rect 1178 951 1189 985
rect 1178 985 1234 1014
rect 1223 103 1234 137
rect 1223 951 1234 985
rect 1264 74 1320 103
rect 1264 103 1275 137
rect 1264 137 1320 167
rect 1264 921 1320 951
rect 1264 951 1275 985
rect 1264 985 1320 1014
rect 1309 103 1320 137
rect 1309 951 1320 985
rect 1350 74 1418 103
rect 1350 103 1361 137
rect 1350 137 1418 167
rect 1350 921 1403 951
rect 1350 951 1361 985
rect 1350 985 1403 1014
rect 1395 103 1418 137
rect 1395 951 1403 985
rect 1448 74 1501 103
rect 1448 103 1459 137
rect 1448 137 1501 167
rect 1493 103 1501 137
<< pdiff >>
rect 63 387 116 425
rect 63 425 71 459
rect 63 459 116 493
rect 63 493 71 527
rect 63 527 116 561
rect 63 561 71 595
rect 63 595 116 629
rect 63 629 71 663
rect 63 663 116 701
rect 105 425 116 459
rect 105 493 116 527
rect 105 561 116 595
rect 105 629 116 663
rect 146 387 202 425
rect 146 425 157 459
rect 146 459 202 493
rect 146 493 157 527
rect 146 527 202 561
rect 146 561 157 595
rect 146 595 202 629
rect 146 629 157 663
rect 146 663 202 701
rect 191 425 202 459
rect 191 493 202 527
rect 191 561 202 595
rect 191 629 202 663
rect 232 387 288 425
rect 232 425 243 459
rect 232 459 288 493
rect 232 493 243 527
rect 232 527 288 561
rect 232 561 243 595
rect 232 595 288 629
rect 232 629 243 663
rect 232 663 288 701
rect 277 425 288 459
rect 277 493 288 527
rect 277 561 288 595
rect 277 629 288 663
rect 318 387 374 425
rect 318 425 329 459
rect 318 459 374 493
rect 318 493 329 527
rect 318 527 374 561
rect 318 561 329 595
rect 318 595 374 629
rect 318 629 329 663
rect 318 663 374 701
rect 363 425 374 459
rect 363 493 374 527
rect 363 561 374 595
rect 363 629 374 663
rect 404 387 460 425
rect 404 425 415 459
rect 404 459 460 493
rect 404 493 415 527
rect 404 527 460 561
rect 404 561 415 595
rect 404 595 460 629
rect 404 629 415 663
rect 404 663 460 701
rect 449 425 460 459
rect 449 493 460 527
rect 449 561 460 595
rect 449 629 460 663
rect 490 387 546 425
rect 490 425 501 459
rect 490 459 546 493
rect 490 493 501 527
rect 490 527 546 561
rect 490 561 501 595
rect 490 595 546 629
rect 490 629 501 663
rect 490 663 546 701
rect 535 425 546 459
rect 535 493 546 527
rect 535 561 546 595
rect 535 629 546 663
rect 576 387 632 425
rect 576 425 587 459
rect 576 459 632 493
rect 576 493 587 527
rect 576 527 632 561
rect 576 561 587 595
rect 576 595 632 629
rect 576 629 587 663
rect 576 663 632 701
rect 621 425 632 459
rect 621 493 632 527
rect 621 561 632 595
rect 621 629 632 663
rect 662 387 718 425
rect 662 425 673 459
rect 662 459 718 493
rect 662 493 673 527
rect 662 527 718 561
rect 662 561 673 595
rect 662 595 718 629
rect 662 629 673 663
rect 662 663 718 701
rect 707 425 718 459
rect 707 493 718 527
rect 707 561 718 595
rect 707 629 718 663
rect 748 387 804 425
rect 748 425 759 459
rect 748 459 804 493
rect 748 493 759 527
rect 748 527 804 561
rect 748 561 759 595
rect 748 595 804 629
rect 748 629 759 663
rect 748 663 804 701
rect 793 425 804 459
rect 793 493 804 527
rect 793 561 804 595
rect 793 629 804 663
rect 834 387 890 425
rect 834 425 845 459
rect 834 459 890 493
rect 834 493 845 527
rect 834 527 890 561
rect 834 561 845 595
rect 834 595 890 629
rect 834 629 845 663
rect 834 663 890 701
rect 879 425 890 459
rect 879 493 890 527
rect 879 561 890 595
rect 879 629 890 663
rect 920 387 976 425
rect 920 425 931 459
rect 920 459 976 493
rect 920 493 931 527
rect 920 527 976 561
rect 920 561 931 595
rect 920 595 976 629
rect 920 629 931 663
rect 920 663 976 701
rect 965 425 976 459
rect 965 493 976 527
rect 965 561 976 595
rect 965 629 976 663
rect 1006 387 1062 425
rect 1006 425 1017 459
rect 1006 459 1062 493
rect 1006 493 1017 527
rect 1006 527 1062 561
rect 1006 561 1017 595
rect 1006 595 1062 629
rect 1006 629 1017 663
rect 1006 663 1062 701
rect 1051 425 1062 459
rect 1051 493 1062 527
rect 1051 561 1062 595
rect 1051 629 1062 663
rect 1092 387 1148 425
rect 1092 425 1103 459
rect 1092 459 1148 493
rect 1092 493 1103 527
rect 1092 527 1148 561
rect 1092 561 1103 595
rect 1092 595 1148 629
rect 1092 629 1103 663
rect 1092 663 1148 701
rect 1137 425 1148 459
rect 1137 493 1148 527
rect 1137 561 1148 595
rect 1137 629 1148 663
rect 1178 387 1234 425
rect 1178 425 1189 459
rect 1178 459 1234 493
rect 1178 493 1189 527
rect 1178 527 1234 561
rect 1178 561 1189 595
rect 1178 595 1234 629
rect 1178 629 1189 663
rect 1178 663 1234 701
rect 1223 425 1234 459
rect 1223 493 1234 527
rect 1223 561 1234 595
rect 1223 629 1234 663
rect 1264 387 1320 425
rect 1264 425 1275 459
rect 1264 459 1320 493
rect 1264 493 1275 527
rect 1264 527 1320 561
rect 1264 561 1275 595
rect 1264 595 1320 629
rect 1264 629 1275 663
rect 1264 663 1320 701
rect 1309 425 1320 459
rect 1309 493 1320 527
rect 1309 561 1320 595
rect 1309 629 1320 663
rect 1350 387 1418 425
rect 1350 425 1361 459
rect 1350 459 1418 493
rect 1350 493 1361 527
rect 1350 527 1418 544
rect 1350 544 1403 561
rect 1350 561 1361 595
rect 1350 595 1403 629
rect 1350 629 1361 663
rect 1350 663 1403 701
rect 1395 425 1418 459
rect 1395 493 1418 527
rect 1395 561 1403 595
rect 1395 629 1403 663
rect 1448 387 1501 415
rect 1448 415 1459 449
rect 1448 449 1501 483
rect 1448 483 1459 517
rect 1448 517 1501 544
rect 1493 415 1501 449
rect 1493 483 1501 517
<< ndiffc >>
rect 71 103 105 137
rect 71 951 105 985
rect 157 103 191 137
rect 157 951 191 985
rect 243 103 277 137
rect 243 951 277 985
rect 329 103 363 137
rect 329 951 363 985
rect 415 103 449 137
rect 415 951 449 985
rect 501 103 535 137
rect 501 951 535 985
rect 587 103 621 137
rect 587 951 621 985
rect 673 103 707 137
rect 673 951 707 985
rect 759 103 793 137
rect 759 951 793 985
rect 845 103 879 137
rect 845 951 879 985
rect 931 103 965 137
rect 931 951 965 985
rect 1017 103 1051 137
rect 1017 951 1051 985
rect 1103 103 1137 137
rect 1103 951 1137 985
rect 1189 103 1223 137
rect 1189 951 1223 985
rect 1275 103 1309 137
rect 1275 951 1309 985
rect 1361 103 1395 137
rect 1361 951 1395 985
rect 1459 103 1493 137
<< pdiffc >>
rect 71 425 105 459
rect 71 493 105 527
rect 71 561 105 595
rect 71 629 105 663
rect 157 425 191 459
rect 157 493 191 527
rect 157 561 191 595
rect 157 629 191 663
rect 243 425 277 459
rect 243 493 277 527
rect 243 561 277 595
rect 243 629 277 663
rect 329 425 363 459
rect 329 493 363 527
rect 329 561 363 595
rect 329 629 363 663
rect 415 425 449 459
rect 415 493 449 527
rect 415 561 449 595
rect 415 629 449 663
rect 501 425 535 459
rect 501 493 535 527
rect 501 561 535 595
rect 501 629 535 663
rect 587 425 621 459
rect 587 493 621 527
rect 587 561 621 595
rect 587 629 621 663
rect 673 425 707 459
rect 673 493 707 527
rect 673 561 707 595
rect 673 629 707 663
rect 759 425 793 459
rect 759 493 793 527
rect 759 561 793 595
rect 759 629 793 663
rect 845 425 879 459
rect 845 493 879 527
rect 845 561 879 595
rect 845 629 879 663
rect 931 425 965 459
rect 931 493 965 527
rect 931 561 965 595
rect 931 629 965 663
rect 1017 425 1051 459
rect 1017 493 1051 527
rect 1017 561 1051 595
rect 1017 629 1051 663
rect 1103 425 1137 459
rect 1103 493 1137 527
rect 1103 561 1137 595
rect 1103 629 1137 663
rect 1189 425 1223 459
rect 1189 493 1223 527
rect 1189 561 1223 595
rect 1189 629 1223 663
rect 1275 425 1309 459
rect 1275 493 1309 527
rect 1275 561 1309 595
rect 1275 629 1309 663
rect 1361 425 1395 459
rect 1361 493 1395 527
rect 1361 561 1395 595
rect 1361 629 1395 663
rect 1459 415 1493 449
rect 1459 483 1493 517
<< poly >>
rect 104 199 1460 215
rect 104 215 114 249
rect 104 249 1460 265
rect 116 48 146 74
rect 116 167 146 199
rect 116 265 146 387
rect 116 701 146 921
rect 116 1014 146 1040
rect 148 215 200 249
rect 202 48 232 74
rect 202 167 232 199
rect 202 265 232 387
rect 202 701 232 921
rect 202 1014 232 1040
rect 234 215 286 249
rect 288 48 318 74
rect 288 167 318 199
rect 288 265 318 387
rect 288 701 318 921
rect 288 1014 318 1040
rect 320 215 372 249
rect 374 48 404 74
rect 374 167 404 199
rect 374 265 404 387
rect 374 701 404 921
rect 374 1014 404 1040
rect 406 215 458 249
rect 460 48 490 74
rect 460 167 490 199
rect 460 265 490 387
rect 460 701 490 921
rect 460 1014 490 1040
rect 492 215 544 249
rect 546 48 576 74
rect 546 167 576 199
rect 546 265 576 387
rect 546 701 576 921
rect 546 1014 576 1040
rect 578 215 630 249
rect 632 48 662 74
rect 632 167 662 199
rect 632 265 662 387
rect 632 701 662 921
rect 632 1014 662 1040
rect 664 215 716 249
rect 718 48 748 74
rect 718 167 748 199
rect 718 265 748 387
rect 718 701 748 921
rect 718 1014 748 1040
rect 750 215 802 249
rect 804 48 834 74
rect 804 167 834 199
rect 804 265 834 387
rect 804 701 834 921
rect 804 1014 834 1040
rect 836 215 888 249
rect 890 48 920 74
rect 890 167 920 199
rect 890 265 920 387
rect 890 701 920 921
rect 890 1014 920 1040
rect 922 215 974 249
rect 976 48 1006 74
rect 976 167 1006 199
rect 976 265 1006 387
rect 976 701 1006 921
rect 976 1014 1006 1040
rect 1008 215 1060 249
rect 1062 48 1092 74
rect 1062 167 1092 199
rect 1062 265 1092 387
rect 1062 701 1092 921
rect 1062 1014 1092 1040
rect 1094 215 1146 249
rect 1148 48 1178 74
rect 1148 167 1178 199
rect 1148 265 1178 387
rect 1148 701 1178 921
rect 1148 1014 1178 1040
rect 1180 215 1232 249
rect 1234 48 1264 74
rect 1234 167 1264 199
rect 1234 265 1264 387
rect 1234 701 1264 921
rect 1234 1014 1264 1040
rect 1266 215 1318 249
rect 1320 48 1350 74
rect 1320 167 1350 199
rect 1320 265 1350 387
rect 1320 701 1350 921
rect 1320 1014 1350 1040
rect 1352 215 1416 249
rect 1418 48 1448 74
rect 1418 167 1448 199
rect 1418 265 1448 387
rect 1418 544 1448 570
rect 1450 215 1460 249
<< polycont >>
rect 114 215 148 249
rect 200 215 234 249
rect 286 215 320 249
rect 372 215 406 249
rect 458 215 492 249
rect 544 215 578 249
rect 630 215 664 249
rect 716 215 750 249
rect 802 215 836 249
rect 888 215 922 249
rect 974 215 1008 249
rect 1060 215 1094 249
rect 1146 215 1180 249
rect 1232 215 1266 249
rect 1318 215 1352 249
rect 1416 215 1450 249
<< locali >>
rect 0 -17 29 17
rect 0 527 54 561
rect 0 1071 29 1105
rect 63 -17 121 17
rect 63 1071 121 1105
rect 71 17 105 103
rect 71 137 105 153
rect 71 409 105 425
rect 71 459 105 493
rect 71 595 105 629
rect 71 663 105 679
rect 71 935 105 951
rect 71 985 105 1071
rect 88 527 123 561
rect 98 215 114 249
rect 98 249 765 255
rect 98 255 1466 265
rect 148 215 200 249
rect 155 -17 213 17
rect 155 1071 213 1105
rect 157 87 191 103
rect 157 137 191 153
rect 157 299 191 301
rect 157 335 191 425
rect 157 459 191 493
rect 157 527 191 561
rect 157 595 191 629
rect 157 663 191 753
rect 157 787 191 789
rect 157 935 191 951
rect 157 985 191 1001
rect 225 527 243 561
rect 234 215 286 249
rect 243 17 277 103
rect 243 137 277 153
rect 243 409 277 425
rect 243 459 277 493
rect 243 595 277 629
rect 243 663 277 679
rect 243 935 277 951
rect 243 985 277 1071
rect 247 -17 305 17
rect 247 1071 305 1105
rect 277 527 295 561
rect 320 215 372 249
rect 329 87 363 103
rect 329 137 363 153
rect 329 299 363 301
rect 329 335 363 425
rect 329 459 363 493
rect 329 527 363 561
rect 329 595 363 629
rect 329 663 363 753
rect 329 787 363 789
rect 329 935 363 951
rect 329 985 363 1001
rect 339 -17 397 17
rect 339 1071 397 1105
rect 397 527 415 561
rect 406 215 458 249
rect 415 17 449 103
rect 415 137 449 153
rect 415 409 449 425
rect 415 459 449 493
rect 415 595 449 629
rect 415 663 449 679
rect 415 935 449 951
rect 415 985 449 1071
rect 431 -17 489 17
rect 431 1071 489 1105
rect 449 527 467 561
rect 492 215 544 249
rect 501 87 535 103
rect 501 137 535 153
rect 501 299 535 301
rect 501 335 535 425
rect 501 459 535 493
rect 501 527 535 561
rect 501 595 535 629
rect 501 663 535 753
rect 501 787 535 789
rect 501 935 535 951
rect 501 985 535 1001
rect 523 -17 581 17
rect 523 1071 581 1105
rect 569 527 587 561
rect 578 215 630 249
rect 587 17 621 103
rect 587 137 621 153
rect 587 409 621 425
rect 587 459 621 493
rect 587 595 621 629
rect 587 663 621 679
rect 587 935 621 951
rect 587 985 621 1071
rect 615 -17 673 17
rect 615 1071 673 1105
rect 621 527 639 561
rect 664 215 716 249
rect 673 87 707 103
rect 673 137 707 153
rect 673 299 707 301
rect 673 335 707 425
rect 673 459 707 493
rect 673 527 707 561
rect 673 595 707 629
rect 673 663 707 753
rect 673 787 707 789
rect 673 935 707 951
rect 673 985 707 1001
rect 707 -17 765 17
rect 707 1071 765 1105
rect 741 527 759 561
rect 750 215 802 221
rect 750 221 765 249
rect 759 17 793 103
rect 759 137 793 153
rect 759 409 793 425
rect 759 459 793 493
rect 759 595 793 629
rect 759 663 793 679
rect 759 935 793 951
rect 759 985 793 1071
rect 793 527 811 561
rect 799 -17 857 17
rect 799 221 802 249
rect 799 249 1466 255
rect 799 1071 857 1105
rect 836 215 888 249
rect 845 87 879 103
rect 845 137 879 153
rect 845 299 879 301
rect 845 335 879 357
rect 845 357 891 391
rect 845 391 879 425
rect 845 459 879 493
rect 845 527 879 561
rect 845 595 879 629
rect 845 663 879 753
rect 845 787 879 789
rect 845 935 879 951
rect 845 985 879 1001
rect 891 -17 949 17
rect 891 1071 949 1105
rect 913 527 931 561
rect 922 215 974 249
rect 931 17 965 103
rect 931 137 965 153
rect 931 409 965 425
rect 931 459 965 493
rect 931 595 965 629
rect 931 663 965 679
rect 931 935 965 951
rect 931 985 965 1071
rect 965 527 983 561
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1008 215 1060 249
rect 1017 87 1051 103
rect 1017 137 1051 153
rect 1017 299 1051 301
rect 1017 335 1051 425
rect 1017 459 1051 493
rect 1017 527 1051 561
rect 1017 595 1051 629
rect 1017 663 1051 753
rect 1017 787 1051 789
rect 1017 935 1051 951
rect 1017 985 1051 1001
rect 1075 -17 1133 17
rect 1075 1071 1133 1105
rect 1085 527 1103 561
rect 1094 215 1146 249
rect 1103 17 1137 103
rect 1103 137 1137 153
rect 1103 409 1137 425
rect 1103 459 1137 493
rect 1103 595 1137 629
rect 1103 663 1137 679
rect 1103 935 1137 951
rect 1103 985 1137 1071
rect 1137 527 1155 561
rect 1167 -17 1225 17
rect 1167 1071 1225 1105
rect 1180 215 1232 249
rect 1189 87 1223 103
rect 1189 137 1223 153
rect 1189 299 1223 301
rect 1189 335 1223 425
rect 1189 459 1223 493
rect 1189 527 1223 561
rect 1189 595 1223 629
rect 1189 663 1223 753
rect 1189 787 1223 789
rect 1189 935 1223 951
rect 1189 985 1223 1001
rect 1257 527 1275 561
rect 1259 -17 1317 17
rect 1259 1071 1317 1105
rect 1266 215 1318 249
rect 1275 17 1309 103
rect 1275 137 1309 153
rect 1275 409 1309 425
rect 1275 459 1309 493
rect 1275 595 1309 629
rect 1275 663 1309 679
rect 1275 935 1309 951
rect 1275 985 1309 1071
rect 1309 527 1327 561
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1352 215 1416 249
rect 1361 87 1395 103
rect 1361 137 1395 153
rect 1361 299 1395 301
rect 1361 335 1395 425
rect 1361 459 1395 493
rect 1361 527 1395 561
rect 1361 595 1395 629
rect 1361 663 1395 753
rect 1361 787 1395 789
rect 1361 935 1395 951
rect 1361 985 1395 1001
rect 1429 527 1434 561
rect 1443 -17 1501 17
rect 1443 1071 1501 1105
rect 1450 215 1466 249
rect 1459 17 1493 103
rect 1459 137 1493 153
rect 1459 399 1493 415
rect 1459 449 1493 483
rect 1459 517 1493 527
rect 1468 527 1506 561
rect 1535 -17 1564 17
rect 1535 1071 1564 1105
rect 1540 527 1564 561
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 54 527 88 561
rect 71 103 105 137
rect 71 951 105 985
rect 121 -17 155 17
rect 121 1071 155 1105
rect 157 103 191 137
rect 157 301 191 335
rect 157 753 191 787
rect 157 951 191 985
rect 213 -17 247 17
rect 213 1071 247 1105
rect 243 103 277 137
rect 243 527 277 561
rect 243 951 277 985
rect 305 -17 339 17
rect 305 1071 339 1105
rect 329 103 363 137
rect 329 301 363 335
rect 329 753 363 787
rect 329 951 363 985
rect 397 -17 431 17
rect 397 1071 431 1105
rect 415 103 449 137
rect 415 527 449 561
rect 415 951 449 985
rect 489 -17 523 17
rect 489 1071 523 1105
rect 501 103 535 137
rect 501 301 535 335
rect 501 753 535 787
rect 501 951 535 985
rect 581 -17 615 17
rect 581 1071 615 1105
rect 587 103 621 137
rect 587 527 621 561
rect 587 951 621 985
rect 673 -17 707 17
rect 673 103 707 137
rect 673 301 707 335
rect 673 753 707 787
rect 673 951 707 985
rect 673 1071 707 1105
rect 759 103 793 137
rect 759 527 793 561
rect 759 951 793 985
rect 765 -17 799 17
rect 765 221 799 255
rect 765 1071 799 1105
rect 845 103 879 137
rect 845 301 879 335
rect 845 753 879 787
rect 845 951 879 985
rect 857 -17 891 17
rect 857 1071 891 1105
rect 931 103 965 137
rect 931 527 965 561
rect 931 951 965 985
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1017 103 1051 137
rect 1017 301 1051 335
rect 1017 753 1051 787
rect 1017 951 1051 985
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1103 103 1137 137
rect 1103 527 1137 561
rect 1103 951 1137 985
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1189 103 1223 137
rect 1189 301 1223 335
rect 1189 753 1223 787
rect 1189 951 1223 985
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1275 103 1309 137
rect 1275 527 1309 561
rect 1275 951 1309 985
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1361 103 1395 137
rect 1361 301 1395 335
rect 1361 753 1395 787
rect 1361 951 1395 985
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1434 527 1468 561
rect 1459 103 1493 137
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1506 527 1540 561
<< metal1 >>
rect 0 -48 1564 -17
rect 0 -17 29 17
rect 0 17 1564 48
rect 0 496 1564 527
rect 0 527 54 561
rect 0 561 1564 592
rect 0 1040 1564 1071
rect 0 1071 29 1105
rect 0 1105 1564 1136
rect 63 -17 121 17
rect 63 1071 121 1105
rect 65 48 111 103
rect 65 103 71 137
rect 65 137 111 149
rect 65 939 111 951
rect 65 951 71 985
rect 65 985 111 1040
rect 88 527 243 561
rect 105 103 111 137
rect 105 951 111 985
rect 145 295 1407 301
rect 145 301 157 335
rect 145 335 1407 341
rect 145 747 1407 753
rect 145 753 157 787
rect 145 787 1407 793
rect 151 91 197 103
rect 151 103 157 137
rect 151 137 197 295
rect 151 793 197 951
rect 151 951 157 985
rect 151 985 197 997
rect 155 -17 213 17
rect 155 1071 213 1105
rect 191 103 197 137
rect 191 301 329 335
rect 191 753 329 787
rect 191 951 197 985
rect 237 48 283 103
rect 237 103 243 137
rect 237 137 283 149
rect 237 939 283 951
rect 237 951 243 985
rect 237 985 283 1040
rect 247 -17 305 17
rect 247 1071 305 1105
rect 277 103 283 137
rect 277 527 415 561
rect 277 951 283 985
rect 323 91 369 103
rect 323 103 329 137
rect 323 137 369 295
rect 323 793 369 951
rect 323 951 329 985
rect 323 985 369 997
rect 339 -17 397 17
rect 339 1071 397 1105
rect 363 103 369 137
rect 363 301 501 335
rect 363 753 501 787
rect 363 951 369 985
rect 409 48 455 103
rect 409 103 415 137
rect 409 137 455 149
rect 409 939 455 951
rect 409 951 415 985
rect 409 985 455 1040
rect 431 -17 489 17
rect 431 1071 489 1105
rect 449 103 455 137
rect 449 527 587 561
rect 449 951 455 985
rect 495 91 541 103
rect 495 103 501 137
rect 495 137 541 295
rect 495 793 541 951
rect 495 951 501 985
rect 495 985 541 997
rect 523 -17 581 17
rect 523 1071 581 1105
rect 535 103 541 137
rect 535 301 673 335
rect 535 753 673 787
rect 535 951 541 985
rect 581 48 627 103
rect 581 103 587 137
rect 581 137 627 149
rect 581 939 627 951
rect 581 951 587 985
rect 581 985 627 1040
rect 615 -17 673 17
rect 615 1071 673 1105
rect 621 103 627 137
rect 621 527 759 561
rect 621 951 627 985
rect 667 91 713 103
rect 667 103 673 137
rect 667 137 713 295
rect 667 793 713 951
rect 667 951 673 985
rect 667 985 713 997
rect 707 -17 765 17
rect 707 103 713 137
rect 707 301 845 335
rect 707 753 845 787
rect 707 951 713 985
rect 707 1071 765 1105
rect 741 209 811 221
rect 741 221 765 255
rect 741 255 811 267
rect 753 48 799 103
rect 753 103 759 137
rect 753 137 799 149
rect 753 939 799 951
rect 753 951 759 985
rect 753 985 799 1040
rect 793 103 799 137
rect 793 527 931 561
rect 793 951 799 985
rect 799 -17 857 17
rect 799 221 811 255
rect 799 1071 857 1105
rect 839 91 885 103
rect 839 103 845 137
rect 839 137 885 295
rect 839 793 885 951
rect 839 951 845 985
rect 839 985 885 997
rect 879 103 885 137
rect 879 301 1017 335
rect 879 753 1017 787
rect 879 951 885 985
rect 891 -17 949 17
rect 891 1071 949 1105
rect 925 48 971 103
rect 925 103 931 137
rect 925 137 971 149
rect 925 939 971 951
rect 925 951 931 985
rect 925 985 971 1040
rect 965 103 971 137
rect 965 527 1103 561
rect 965 951 971 985
rect 983 -17 1041 17
rect 983 1071 1041 1105
rect 1011 91 1057 103
rect 1011 103 1017 137
rect 1011 137 1057 295
rect 1011 793 1057 951
rect 1011 951 1017 985
rect 1011 985 1057 997
rect 1051 103 1057 137
rect 1051 301 1189 335
rect 1051 753 1189 787
rect 1051 951 1057 985
rect 1075 -17 1133 17
rect 1075 1071 1133 1105
rect 1097 48 1143 103
rect 1097 103 1103 137
rect 1097 137 1143 149
rect 1097 939 1143 951
rect 1097 951 1103 985
rect 1097 985 1143 1040
rect 1137 103 1143 137
rect 1137 527 1275 561
rect 1137 951 1143 985
rect 1167 -17 1225 17
rect 1167 1071 1225 1105
rect 1183 91 1229 103
rect 1183 103 1189 137
rect 1183 137 1229 295
rect 1183 793 1229 951
rect 1183 951 1189 985
rect 1183 985 1229 997
rect 1223 103 1229 137
rect 1223 301 1361 335
rect 1223 753 1361 787
rect 1223 951 1229 985
rect 1259 -17 1317 17
rect 1259 1071 1317 1105
rect 1269 48 1315 103
rect 1269 103 1275 137
rect 1269 137 1315 149
rect 1269 939 1315 951
rect 1269 951 1275 985
rect 1269 985 1315 1040
rect 1309 103 1315 137
rect 1309 527 1434 561
rect 1309 951 1315 985
rect 1351 -17 1409 17
rect 1351 1071 1409 1105
rect 1355 91 1401 103
rect 1355 103 1361 137
rect 1355 137 1401 295
rect 1355 793 1401 951
rect 1355 951 1361 985
rect 1355 985 1401 997
rect 1395 103 1401 137
rect 1395 301 1407 335
rect 1395 753 1407 787
rect 1395 951 1401 985
rect 1443 -17 1501 17
rect 1443 1071 1501 1105
rect 1453 48 1499 103
rect 1453 103 1459 137
rect 1453 137 1499 149
rect 1468 527 1506 561
rect 1493 103 1499 137
rect 1535 -17 1564 17
rect 1535 1071 1564 1105
rect 1540 527 1564 561
<< labels >>
rlabel metal1 s 0 -48 1564 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 1564 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 1564 592 0 VPWR
port 5 nsew
rlabel nwell s 29 527 63 561 0 VPB
port 4 nsew
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew
rlabel locali s 765 221 799 255 0 A
port 1 nsew
rlabel locali s 857 357 891 391 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1564 1088
string MASKHINTS_LVTN 0 38 1564 203 0 885 1564 1050
string MASKHINTS_NPC 0 195 1564 269
string MASKHINTS_NSDM 0 -38 1564 203 0 885 1564 1126
string MASKHINTS_PSDM 0 271 1564 817
string MASKHINTS_STDCELL 0 0 1564 1088
<< end >>
