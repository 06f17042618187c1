magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 590 827
<< scpmos >>
rect 89 379 119 709
rect 175 379 205 709
rect 261 379 291 709
rect 347 379 377 709
rect 433 379 463 709
<< nmoslvt >>
rect 89 74 119 167
rect 89 921 119 1014
rect 175 74 205 167
rect 175 921 205 1014
rect 261 74 291 167
rect 261 921 291 1014
rect 347 74 377 167
rect 347 921 377 1014
rect 433 74 463 167
rect 433 921 463 1014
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
rect 205 74 261 103
rect 205 103 216 137
rect 205 137 261 167
rect 205 921 261 951
rect 205 951 216 985
rect 205 985 261 1014
rect 250 103 261 137
rect 250 951 261 985
rect 291 74 347 103
rect 291 103 302 137
rect 291 137 347 167
rect 291 921 347 951
rect 291 951 302 985
rect 291 985 347 1014
rect 336 103 347 137
rect 336 951 347 985
rect 377 74 433 103
rect 377 103 388 137
rect 377 137 433 167
rect 377 921 433 951
rect 377 951 388 985
rect 377 985 433 1014
rect 422 103 433 137
rect 422 951 433 985
rect 463 74 516 103
rect 463 103 474 137
rect 463 137 516 167
rect 463 921 516 951
rect 463 951 474 985
rect 463 985 516 1014
rect 508 103 516 137
rect 508 951 516 985
<< pdiff >>
rect 36 379 89 391
rect 36 391 44 425
rect 36 425 89 459
rect 36 459 44 493
rect 36 493 89 527
rect 36 527 44 561
rect 36 561 89 595
rect 36 595 44 629
rect 36 629 89 663
rect 36 663 44 697
rect 36 697 89 709
rect 78 391 89 425
rect 78 459 89 493
rect 78 527 89 561
rect 78 595 89 629
rect 78 663 89 697
rect 119 379 175 391
rect 119 391 130 425
rect 119 425 175 459
rect 119 459 130 493
rect 119 493 175 527
rect 119 527 130 561
rect 119 561 175 595
rect 119 595 130 629
rect 119 629 175 663
rect 119 663 130 697
rect 119 697 175 709
rect 164 391 175 425
rect 164 459 175 493
rect 164 527 175 561
rect 164 595 175 629
rect 164 663 175 697
rect 205 379 261 391
rect 205 391 216 425
rect 205 425 261 459
rect 205 459 216 493
rect 205 493 261 527
rect 205 527 216 561
rect 205 561 261 595
rect 205 595 216 629
rect 205 629 261 663
rect 205 663 216 697
rect 205 697 261 709
rect 250 391 261 425
rect 250 459 261 493
rect 250 527 261 561
rect 250 595 261 629
rect 250 663 261 697
rect 291 379 347 391
rect 291 391 302 425
rect 291 425 347 459
rect 291 459 302 493
rect 291 493 347 527
rect 291 527 302 561
rect 291 561 347 595
rect 291 595 302 629
rect 291 629 347 663
rect 291 663 302 697
rect 291 697 347 709
rect 336 391 347 425
rect 336 459 347 493
rect 336 527 347 561
rect 336 595 347 629
rect 336 663 347 697
rect 377 379 433 391
rect 377 391 388 425
rect 377 425 433 459
rect 377 459 388 493
rect 377 493 433 527
rect 377 527 388 561
rect 377 561 433 595
rect 377 595 388 629
rect 377 629 433 663
rect 377 663 388 697
rect 377 697 433 709
rect 422 391 433 425
rect 422 459 433 493
rect 422 527 433 561
rect 422 595 433 629
rect 422 663 433 697
rect 463 379 516 391
rect 463 391 474 425
rect 463 425 516 459
rect 463 459 474 493
rect 463 493 516 527
rect 463 527 474 561
rect 463 561 516 595
rect 463 595 474 629
rect 463 629 516 663
rect 463 663 474 697
rect 463 697 516 709
rect 508 391 516 425
rect 508 459 516 493
rect 508 527 516 561
rect 508 595 516 629
rect 508 663 516 697
<< ndiffc >>
rect 44 103 78 137
rect 44 951 78 985
rect 130 103 164 137
rect 130 951 164 985
rect 216 103 250 137
rect 216 951 250 985
rect 302 103 336 137
rect 302 951 336 985
rect 388 103 422 137
rect 388 951 422 985
rect 474 103 508 137
rect 474 951 508 985
<< pdiffc >>
rect 44 391 78 425
rect 44 459 78 493
rect 44 527 78 561
rect 44 595 78 629
rect 44 663 78 697
rect 130 391 164 425
rect 130 459 164 493
rect 130 527 164 561
rect 130 595 164 629
rect 130 663 164 697
rect 216 391 250 425
rect 216 459 250 493
rect 216 527 250 561
rect 216 595 250 629
rect 216 663 250 697
rect 302 391 336 425
rect 302 459 336 493
rect 302 527 336 561
rect 302 595 336 629
rect 302 663 336 697
rect 388 391 422 425
rect 388 459 422 493
rect 388 527 422 561
rect 388 595 422 629
rect 388 663 422 697
rect 474 391 508 425
rect 474 459 508 493
rect 474 527 508 561
rect 474 595 508 629
rect 474 663 508 697
<< poly >>
rect 77 199 475 215
rect 77 215 87 249
rect 77 249 475 265
rect 89 48 119 74
rect 89 167 119 199
rect 89 265 119 379
rect 89 709 119 921
rect 89 1014 119 1040
rect 121 215 173 249
rect 175 48 205 74
rect 175 167 205 199
rect 175 265 205 379
rect 175 709 205 921
rect 175 1014 205 1040
rect 207 215 259 249
rect 261 48 291 74
rect 261 167 291 199
rect 261 265 291 379
rect 261 709 291 921
rect 261 1014 291 1040
rect 293 215 345 249
rect 347 48 377 74
rect 347 167 377 199
rect 347 265 377 379
rect 347 709 377 921
rect 347 1014 377 1040
rect 379 215 431 249
rect 433 48 463 74
rect 433 167 463 199
rect 433 265 463 379
rect 433 709 463 921
rect 433 1014 463 1040
rect 465 215 475 249
<< polycont >>
rect 87 215 121 249
rect 173 215 207 249
rect 259 215 293 249
rect 345 215 379 249
rect 431 215 465 249
<< locali >>
rect 0 -17 29 17
rect 0 527 41 561
rect 0 1071 29 1105
rect 44 17 78 103
rect 44 137 78 153
rect 44 375 78 391
rect 44 425 78 459
rect 44 493 78 527
rect 44 561 78 595
rect 44 629 78 663
rect 44 697 78 713
rect 44 935 78 951
rect 44 985 78 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 71 215 87 249
rect 71 249 213 255
rect 71 255 481 265
rect 78 527 96 561
rect 121 215 173 249
rect 130 87 164 103
rect 130 137 164 153
rect 130 299 164 301
rect 130 335 164 391
rect 130 425 164 459
rect 130 493 164 527
rect 130 561 164 595
rect 130 629 164 663
rect 130 697 164 753
rect 130 787 164 789
rect 130 935 164 951
rect 130 985 164 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 198 527 216 561
rect 207 215 259 221
rect 207 221 213 249
rect 216 17 250 103
rect 216 137 250 153
rect 216 375 250 391
rect 216 425 250 459
rect 216 493 250 527
rect 216 561 250 595
rect 216 629 250 663
rect 216 697 250 713
rect 216 935 250 951
rect 216 985 250 1071
rect 247 -17 305 17
rect 247 221 259 249
rect 247 249 481 255
rect 247 1071 305 1105
rect 250 527 268 561
rect 293 215 345 249
rect 302 87 336 103
rect 302 137 336 153
rect 302 299 336 301
rect 302 335 336 357
rect 302 357 339 391
rect 302 425 336 459
rect 302 493 336 527
rect 302 561 336 595
rect 302 629 336 663
rect 302 697 336 753
rect 302 787 336 789
rect 302 935 336 951
rect 302 985 336 1001
rect 339 -17 397 17
rect 339 1071 397 1105
rect 370 527 388 561
rect 379 215 431 249
rect 388 17 422 103
rect 388 137 422 153
rect 388 375 422 391
rect 388 425 422 459
rect 388 493 422 527
rect 388 561 422 595
rect 388 629 422 663
rect 388 697 422 713
rect 388 935 422 951
rect 388 985 422 1071
rect 422 527 440 561
rect 431 -17 489 17
rect 431 1071 489 1105
rect 465 215 481 249
rect 474 87 508 103
rect 474 137 508 153
rect 474 299 508 301
rect 474 335 508 391
rect 474 425 508 459
rect 474 493 508 527
rect 474 561 508 595
rect 474 629 508 663
rect 474 697 508 753
rect 474 787 508 789
rect 474 935 508 951
rect 474 985 508 1001
rect 523 -17 552 17
rect 523 1071 552 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 41 527 75 561
rect 44 103 78 137
rect 44 951 78 985
rect 121 -17 155 17
rect 121 1071 155 1105
rect 130 103 164 137
rect 130 301 164 335
rect 130 753 164 787
rect 130 951 164 985
rect 213 -17 247 17
rect 213 221 247 255
rect 213 1071 247 1105
rect 216 103 250 137
rect 216 527 250 561
rect 216 951 250 985
rect 302 103 336 137
rect 302 301 336 335
rect 302 753 336 787
rect 302 951 336 985
rect 305 -17 339 17
rect 305 1071 339 1105
rect 388 103 422 137
rect 388 527 422 561
rect 388 951 422 985
rect 397 -17 431 17
rect 397 1071 431 1105
rect 474 103 508 137
rect 474 301 508 335
rect 474 753 508 787
rect 474 951 508 985
rect 489 -17 523 17
rect 489 1071 523 1105
<< metal1 >>
rect 0 -48 552 -17
rect 0 -17 29 17
rect 0 17 552 48
rect 0 496 552 527
rect 0 527 41 561
rect 0 561 552 592
rect 0 1040 552 1071
rect 0 1071 29 1105
rect 0 1105 552 1136
rect 38 48 84 103
rect 38 103 44 137
rect 38 137 84 149
rect 38 939 84 951
rect 38 951 44 985
rect 38 985 84 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 75 527 216 561
rect 78 103 84 137
rect 78 951 84 985
rect 118 295 520 301
rect 118 301 130 335
rect 118 335 520 341
rect 118 747 520 753
rect 118 753 130 787
rect 118 787 520 793
rect 124 91 170 103
rect 124 103 130 137
rect 124 137 170 295
rect 124 793 170 951
rect 124 951 130 985
rect 124 985 170 997
rect 155 -17 213 17
rect 155 1071 213 1105
rect 164 103 170 137
rect 164 301 302 335
rect 164 753 302 787
rect 164 951 170 985
rect 198 209 268 221
rect 198 221 213 255
rect 198 255 268 267
rect 210 48 256 103
rect 210 103 216 137
rect 210 137 256 149
rect 210 939 256 951
rect 210 951 216 985
rect 210 985 256 1040
rect 247 -17 305 17
rect 247 221 268 255
rect 247 1071 305 1105
rect 250 103 256 137
rect 250 527 388 561
rect 250 951 256 985
rect 296 91 342 103
rect 296 103 302 137
rect 296 137 342 295
rect 296 793 342 951
rect 296 951 302 985
rect 296 985 342 997
rect 336 103 342 137
rect 336 301 474 335
rect 336 753 474 787
rect 336 951 342 985
rect 339 -17 397 17
rect 339 1071 397 1105
rect 382 48 428 103
rect 382 103 388 137
rect 382 137 428 149
rect 382 939 428 951
rect 382 951 388 985
rect 382 985 428 1040
rect 422 103 428 137
rect 422 527 552 561
rect 422 951 428 985
rect 431 -17 489 17
rect 431 1071 489 1105
rect 468 91 514 103
rect 468 103 474 137
rect 468 137 514 295
rect 468 793 514 951
rect 468 951 474 985
rect 468 985 514 997
rect 508 103 514 137
rect 508 301 520 335
rect 508 753 520 787
rect 508 951 514 985
rect 523 -17 552 17
rect 523 1071 552 1105
<< labels >>
rlabel metal1 s 0 -48 552 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 552 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 552 592 0 VPWR
port 5 nsew
rlabel nwell s 29 527 63 561 0 VPB
port 4 nsew
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew
rlabel locali s 213 221 247 255 0 A
port 1 nsew
rlabel locali s 305 357 339 391 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 552 1088
string MASKHINTS_LVTN 0 38 552 203 0 885 552 1050
string MASKHINTS_NPC 0 195 552 269
string MASKHINTS_NSDM 0 -38 552 203 0 885 552 1126
string MASKHINTS_PSDM 0 271 552 817
string MASKHINTS_STDCELL 0 0 552 1088
<< end >>
