magic
# Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
tech sky130A
magscale 1 2
timestamp 946684800
<< nwell >>
rect -38 261 498 827
<< scpmos >>
rect 98 379 128 709
rect 184 379 214 709
rect 282 379 312 544
<< nmoslvt >>
rect 98 74 128 167
rect 98 921 128 1014
rect 184 74 214 167
rect 184 921 214 1014
rect 282 74 312 167
<< ndiff >>
rect 45 74 98 103
rect 45 103 53 137
rect 45 137 98 167
rect 45 921 98 951
rect 45 951 53 985
rect 45 985 98 1014
rect 87 103 98 137
rect 87 951 98 985
rect 128 74 184 103
rect 128 103 139 137
rect 128 137 184 167
rect 128 921 184 951
rect 128 951 139 985
rect 128 985 184 1014
rect 173 103 184 137
rect 173 951 184 985
rect 214 74 282 103
rect 214 103 225 137
rect 214 137 282 167
rect 214 921 267 951
rect 214 951 225 985
rect 214 985 267 1014
rect 259 103 282 137
rect 259 951 267 985
rect 312 74 365 103
rect 312 103 323 137
rect 312 137 365 167
rect 357 103 365 137
<< pdiff >>
rect 45 379 98 391
rect 45 391 53 425
rect 45 425 98 459
rect 45 459 53 493
rect 45 493 98 527
rect 45 527 53 561
rect 45 561 98 595
rect 45 595 53 629
rect 45 629 98 663
rect 45 663 53 697
rect 45 697 98 709
rect 87 391 98 425
rect 87 459 98 493
rect 87 527 98 561
rect 87 595 98 629
rect 87 663 98 697
rect 128 379 184 391
rect 128 391 139 425
rect 128 425 184 459
rect 128 459 139 493
rect 128 493 184 527
rect 128 527 139 561
rect 128 561 184 595
rect 128 595 139 629
rect 128 629 184 663
rect 128 663 139 697
rect 128 697 184 709
rect 173 391 184 425
rect 173 459 184 493
rect 173 527 184 561
rect 173 595 184 629
rect 173 663 184 697
rect 214 379 282 391
rect 214 391 225 425
rect 214 425 282 459
rect 214 459 225 493
rect 214 493 282 527
rect 214 527 225 561
rect 214 561 267 595
rect 214 595 225 629
rect 214 629 267 663
rect 214 663 225 697
rect 214 697 267 709
rect 259 391 282 425
rect 259 459 282 493
rect 259 527 282 544
rect 259 544 267 561
rect 259 595 267 629
rect 259 663 267 697
rect 312 379 365 411
rect 312 411 323 445
rect 312 445 365 479
rect 312 479 323 513
rect 312 513 365 544
rect 357 411 365 445
rect 357 479 365 513
<< ndiffc >>
rect 53 103 87 137
rect 53 951 87 985
rect 139 103 173 137
rect 139 951 173 985
rect 225 103 259 137
rect 225 951 259 985
rect 323 103 357 137
<< pdiffc >>
rect 53 391 87 425
rect 53 459 87 493
rect 53 527 87 561
rect 53 595 87 629
rect 53 663 87 697
rect 139 391 173 425
rect 139 459 173 493
rect 139 527 173 561
rect 139 595 173 629
rect 139 663 173 697
rect 225 391 259 425
rect 225 459 259 493
rect 225 527 259 561
rect 225 595 259 629
rect 225 663 259 697
rect 323 411 357 445
rect 323 479 357 513
<< poly >>
rect 86 199 324 215
rect 86 215 96 249
rect 86 249 324 265
rect 98 48 128 74
rect 98 167 128 199
rect 98 265 128 379
rect 98 709 128 921
rect 98 1014 128 1040
rect 130 215 182 249
rect 184 48 214 74
rect 184 167 214 199
rect 184 265 214 379
rect 184 709 214 921
rect 184 1014 214 1040
rect 216 215 280 249
rect 282 48 312 74
rect 282 167 312 199
rect 282 265 312 379
rect 282 544 312 570
rect 314 215 324 249
<< polycont >>
rect 96 215 130 249
rect 182 215 216 249
rect 280 215 314 249
<< locali >>
rect 0 -17 29 17
rect 0 527 45 561
rect 0 1071 29 1105
rect 53 17 87 103
rect 53 137 87 153
rect 53 375 87 382
rect 53 425 87 454
rect 53 493 87 527
rect 53 561 87 595
rect 53 634 87 663
rect 53 706 87 713
rect 53 935 87 951
rect 53 985 87 1071
rect 63 -17 121 17
rect 63 1071 121 1105
rect 80 215 96 249
rect 80 249 213 255
rect 80 255 330 265
rect 87 527 105 561
rect 121 357 173 391
rect 130 215 182 249
rect 139 87 173 103
rect 139 137 173 153
rect 139 299 173 301
rect 139 335 173 357
rect 139 425 173 459
rect 139 493 173 527
rect 139 561 173 595
rect 139 629 173 663
rect 139 697 173 753
rect 139 787 173 789
rect 139 935 173 951
rect 139 985 173 1001
rect 155 -17 213 17
rect 155 1071 213 1105
rect 207 527 225 561
rect 216 215 280 221
rect 225 17 259 103
rect 225 137 259 153
rect 225 375 259 382
rect 225 425 259 454
rect 225 493 259 527
rect 225 561 259 595
rect 225 634 259 663
rect 225 706 259 713
rect 225 935 259 951
rect 225 985 259 1071
rect 247 -17 305 17
rect 247 221 280 249
rect 247 249 330 255
rect 247 1071 305 1105
rect 265 527 289 561
rect 314 215 330 249
rect 323 87 357 103
rect 323 137 357 153
rect 323 299 357 301
rect 323 335 357 411
rect 323 445 357 479
rect 323 513 357 529
rect 339 -17 397 17
rect 339 1071 397 1105
rect 391 527 399 561
rect 431 -17 460 17
rect 431 1071 460 1105
rect 433 527 460 561
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 45 527 79 561
rect 53 103 87 137
rect 53 382 87 416
rect 53 454 87 488
rect 53 600 87 634
rect 53 672 87 706
rect 53 951 87 985
rect 121 -17 155 17
rect 121 1071 155 1105
rect 139 103 173 137
rect 139 301 173 335
rect 139 753 173 787
rect 139 951 173 985
rect 213 -17 247 17
rect 213 221 247 255
rect 213 1071 247 1105
rect 225 103 259 137
rect 225 382 259 416
rect 225 454 259 488
rect 225 600 259 634
rect 225 672 259 706
rect 225 951 259 985
rect 231 527 265 561
rect 305 -17 339 17
rect 305 1071 339 1105
rect 323 103 357 137
rect 323 301 357 335
rect 397 -17 431 17
rect 397 1071 431 1105
rect 399 527 433 561
<< metal1 >>
rect 0 -48 460 -17
rect 0 -17 29 17
rect 0 17 460 48
rect 0 496 460 527
rect 0 527 45 561
rect 0 561 460 592
rect 0 1040 460 1071
rect 0 1071 29 1105
rect 0 1105 460 1136
rect 47 48 93 103
rect 47 103 53 137
rect 47 137 93 149
rect 47 370 93 382
rect 47 382 53 416
rect 47 416 93 454
rect 47 454 53 488
rect 47 488 93 496
rect 47 592 93 600
rect 47 600 53 634
rect 47 634 93 672
rect 47 672 53 706
rect 47 706 93 718
rect 47 939 93 951
rect 47 951 53 985
rect 47 985 93 1040
rect 63 -17 121 17
rect 63 1071 121 1105
rect 79 527 231 561
rect 87 103 93 137
rect 87 382 93 416
rect 87 454 93 488
rect 87 600 93 634
rect 87 672 93 706
rect 87 951 93 985
rect 127 295 369 301
rect 127 301 139 335
rect 127 335 369 341
rect 127 747 185 753
rect 127 753 139 787
rect 127 787 185 793
rect 133 91 179 103
rect 133 103 139 137
rect 133 137 179 295
rect 133 793 179 951
rect 133 951 139 985
rect 133 985 179 997
rect 155 -17 213 17
rect 155 1071 213 1105
rect 173 103 179 137
rect 173 301 323 335
rect 173 753 185 787
rect 173 951 179 985
rect 207 209 277 221
rect 207 221 213 255
rect 207 255 277 267
rect 219 48 265 103
rect 219 103 225 137
rect 219 137 265 149
rect 219 370 265 382
rect 219 382 225 416
rect 219 416 265 454
rect 219 454 225 488
rect 219 488 265 496
rect 219 592 265 600
rect 219 600 225 634
rect 219 634 265 672
rect 219 672 225 706
rect 219 706 265 718
rect 219 939 265 951
rect 219 951 225 985
rect 219 985 265 1040
rect 247 -17 305 17
rect 247 221 277 255
rect 247 1071 305 1105
rect 259 103 265 137
rect 259 382 265 416
rect 259 454 265 488
rect 259 600 265 634
rect 259 672 265 706
rect 259 951 265 985
rect 265 527 399 561
rect 317 91 363 103
rect 317 103 323 137
rect 317 137 363 295
rect 339 -17 397 17
rect 339 1071 397 1105
rect 357 103 363 137
rect 357 301 369 335
rect 431 -17 460 17
rect 431 1071 460 1105
rect 433 527 460 561
<< labels >>
rlabel metal1 s 0 -48 460 48 0 VGND
port 2 nsew
rlabel metal1 s 0 1040 460 1136 0 VGND
port 2 nsew
rlabel metal1 s 0 496 460 592 0 VPWR
port 5 nsew
rlabel nwell s 29 527 63 561 0 VPB
port 4 nsew
rlabel pwell s 29 -17 63 17 0 VNB
port 3 nsew
rlabel locali s 213 221 247 255 0 A
port 1 nsew
rlabel locali s 121 357 155 391 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 460 1088
string MASKHINTS_LVTN 0 38 460 203 0 885 460 1050
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203 0 885 460 1126
string MASKHINTS_PSDM 0 271 460 817
string MASKHINTS_STDCELL 0 0 460 1088
<< end >>
