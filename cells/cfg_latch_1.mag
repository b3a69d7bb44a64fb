magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 1380 261
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 491 47 521 131
rect 583 47 613 131
rect 859 47 889 131
rect 1135 47 1165 131
rect 1227 47 1257 131
<< scpmoshvt >>
rect 1227 302 1257 497
rect 491 369 521 497
rect 123 413 153 497
rect 215 413 245 497
rect 767 413 797 497
rect 859 413 889 497
rect 951 413 981 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 305 69
rect 431 47 491 69
rect 521 47 583 69
rect 613 47 673 69
rect 799 47 859 69
rect 889 47 949 69
rect 1075 47 1135 69
rect 1165 47 1227 69
rect 1257 47 1317 69
rect 63 69 75 103
rect 109 69 123 103
rect 153 69 167 103
rect 201 69 215 103
rect 245 69 259 103
rect 293 69 305 103
rect 431 69 443 103
rect 477 69 491 103
rect 521 69 535 103
rect 569 69 583 103
rect 613 69 627 103
rect 661 69 673 103
rect 799 69 811 103
rect 845 69 859 103
rect 889 69 903 103
rect 937 69 949 103
rect 1075 69 1087 103
rect 1121 69 1135 103
rect 1165 69 1179 103
rect 1213 69 1227 103
rect 1257 69 1271 103
rect 1305 69 1317 103
rect 63 103 123 131
rect 153 103 215 131
rect 245 103 305 131
rect 431 103 491 131
rect 521 103 583 131
rect 613 103 673 131
rect 799 103 859 131
rect 889 103 949 131
rect 1075 103 1135 131
rect 1165 103 1227 131
rect 1257 103 1317 131
<< pdiff >>
rect 1167 302 1227 441
rect 1257 302 1317 441
rect 431 369 491 441
rect 521 369 581 441
rect 63 413 123 441
rect 153 413 215 441
rect 245 413 305 441
rect 707 413 767 441
rect 797 413 859 441
rect 889 413 951 441
rect 981 413 1041 441
rect 63 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 215 475
rect 245 441 259 475
rect 293 441 305 475
rect 431 441 443 475
rect 477 441 491 475
rect 521 441 535 475
rect 569 441 581 475
rect 707 441 719 475
rect 753 441 767 475
rect 797 441 811 475
rect 845 441 859 475
rect 889 441 903 475
rect 937 441 951 475
rect 981 441 995 475
rect 1029 441 1041 475
rect 1167 441 1179 475
rect 1213 441 1227 475
rect 1257 441 1271 475
rect 1305 441 1317 475
rect 63 475 123 497
rect 153 475 215 497
rect 245 475 305 497
rect 431 475 491 497
rect 521 475 581 497
rect 707 475 767 497
rect 797 475 859 497
rect 889 475 951 497
rect 981 475 1041 497
rect 1167 475 1227 497
rect 1257 475 1317 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 443 69 477 103
rect 535 69 569 103
rect 627 69 661 103
rect 811 69 845 103
rect 903 69 937 103
rect 1087 69 1121 103
rect 1179 69 1213 103
rect 1271 69 1305 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 259 441 293 475
rect 443 441 477 475
rect 535 441 569 475
rect 719 441 753 475
rect 811 441 845 475
rect 903 441 937 475
rect 995 441 1029 475
rect 1179 441 1213 475
rect 1271 441 1305 475
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 491 21 521 47
rect 583 21 613 47
rect 859 21 889 47
rect 1135 21 1165 47
rect 1227 21 1257 47
rect 123 131 153 211
rect 215 131 245 223
rect 491 131 521 211
rect 583 131 613 223
rect 859 131 889 211
rect 1135 131 1165 223
rect 1227 131 1257 211
rect 105 211 171 221
rect 289 211 355 221
rect 473 211 539 221
rect 657 211 723 221
rect 841 211 907 221
rect 1025 211 1091 221
rect 1209 211 1275 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 223
rect 339 221 355 255
rect 473 221 489 255
rect 523 221 539 255
rect 657 221 673 223
rect 707 221 723 223
rect 841 221 857 255
rect 891 221 907 255
rect 1025 221 1041 223
rect 1075 221 1091 223
rect 1209 221 1225 255
rect 1259 221 1275 255
rect 215 223 305 253
rect 583 223 673 253
rect 707 223 797 253
rect 951 223 1041 253
rect 1075 223 1165 253
rect 215 253 245 413
rect 289 253 305 255
rect 657 253 673 255
rect 707 253 723 255
rect 767 253 797 413
rect 951 253 981 413
rect 1025 253 1041 255
rect 1075 253 1091 255
rect 105 255 171 265
rect 289 255 355 265
rect 473 255 539 265
rect 657 255 723 265
rect 841 255 907 265
rect 1025 255 1091 265
rect 1209 255 1275 265
rect 123 265 153 413
rect 491 265 521 369
rect 859 265 889 413
rect 1227 265 1257 302
rect 123 497 153 523
rect 215 497 245 523
rect 491 497 521 523
rect 767 497 797 523
rect 859 497 889 523
rect 951 497 981 523
rect 1227 497 1257 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 489 221 523 255
rect 673 221 707 255
rect 857 221 891 255
rect 1041 221 1075 255
rect 1225 221 1259 255
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 167 17 201 69
rect 903 17 937 69
rect 1179 17 1213 69
rect 75 53 109 69
rect 259 53 293 69
rect 443 53 477 69
rect 535 53 569 69
rect 627 53 661 69
rect 811 53 845 69
rect 1087 53 1121 69
rect 1271 53 1305 69
rect 75 103 109 153
rect 167 103 201 119
rect 259 103 293 153
rect 535 103 569 153
rect 627 103 661 153
rect 903 103 937 119
rect 1179 103 1213 119
rect 109 153 155 187
rect 293 153 477 187
rect 443 187 477 221
rect 105 221 121 255
rect 155 221 167 255
rect 289 221 305 255
rect 339 221 385 255
rect 443 221 489 255
rect 523 221 539 255
rect 627 221 673 255
rect 707 221 723 255
rect 841 221 857 255
rect 891 221 903 255
rect 995 221 1041 255
rect 1075 221 1091 255
rect 1213 221 1225 255
rect 1259 221 1275 255
rect 351 255 385 289
rect 627 255 661 289
rect 995 255 1029 289
rect 351 289 661 323
rect 857 289 1029 323
rect 857 323 891 357
rect 535 357 627 391
rect 719 357 891 391
rect 1225 357 1271 391
rect 259 391 293 441
rect 535 391 569 441
rect 719 391 753 425
rect 1271 391 1305 441
rect 167 425 201 441
rect 811 425 845 441
rect 903 425 937 441
rect 1179 425 1213 441
rect 75 475 109 491
rect 167 475 201 527
rect 259 475 293 491
rect 443 475 477 491
rect 535 475 569 491
rect 719 475 753 491
rect 811 475 845 491
rect 903 475 937 527
rect 995 475 1029 491
rect 1179 475 1213 527
rect 1271 475 1305 491
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 443 85 477 119
rect 811 85 845 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 75 153 109 187
rect 259 153 293 187
rect 535 153 569 187
rect 627 153 661 187
rect 167 221 201 255
rect 903 221 937 255
rect 1179 221 1213 255
rect 259 357 293 391
rect 627 357 661 391
rect 1271 357 1305 391
rect 75 425 109 459
rect 443 425 477 459
rect 719 425 753 459
rect 995 425 1029 459
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
<< metal1 >>
rect 0 -48 1380 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 17 1380 48
rect 431 79 492 85
rect 796 79 857 85
rect 1075 79 1133 85
rect 1259 79 1317 85
rect 431 85 443 119
rect 477 85 492 88
rect 796 85 811 88
rect 845 85 857 119
rect 1075 85 1087 119
rect 1121 85 1133 119
rect 1259 85 1271 119
rect 1305 85 1317 119
rect 477 88 811 116
rect 477 116 492 119
rect 796 116 811 119
rect 431 119 492 125
rect 796 119 857 125
rect 1075 119 1133 125
rect 1259 119 1317 125
rect 1090 125 1118 224
rect 1274 125 1302 351
rect 63 147 121 153
rect 247 147 305 153
rect 523 147 581 153
rect 615 147 673 153
rect 63 153 75 187
rect 109 153 121 187
rect 247 153 259 187
rect 293 153 305 187
rect 523 153 535 187
rect 569 153 581 187
rect 615 153 627 187
rect 661 153 673 187
rect 63 187 121 193
rect 247 187 305 193
rect 523 187 581 193
rect 615 187 673 193
rect 78 193 106 419
rect 262 193 290 351
rect 538 193 566 428
rect 630 193 658 351
rect 155 215 213 221
rect 891 215 952 221
rect 1164 215 1225 221
rect 155 221 167 255
rect 201 221 213 255
rect 891 221 903 255
rect 937 221 952 224
rect 1164 221 1179 224
rect 1213 221 1225 255
rect 937 224 1179 252
rect 937 252 952 255
rect 998 252 1026 419
rect 1164 252 1179 255
rect 155 255 213 261
rect 891 255 952 261
rect 1164 255 1225 261
rect 170 261 198 428
rect 247 351 305 357
rect 615 351 673 357
rect 1259 351 1317 357
rect 247 357 259 391
rect 293 357 305 391
rect 615 357 627 391
rect 661 357 673 391
rect 1259 357 1271 391
rect 1305 357 1317 391
rect 247 391 305 397
rect 615 391 673 397
rect 1259 391 1317 397
rect 63 419 121 425
rect 428 419 492 425
rect 704 419 765 425
rect 983 419 1041 425
rect 63 425 75 459
rect 109 425 121 459
rect 428 425 443 428
rect 477 425 492 428
rect 704 425 719 428
rect 753 425 765 459
rect 983 425 995 459
rect 1029 425 1041 459
rect 170 428 443 456
rect 477 428 719 456
rect 428 456 443 459
rect 477 456 492 459
rect 704 456 719 459
rect 63 459 121 465
rect 428 459 492 465
rect 704 459 765 465
rect 983 459 1041 465
rect 0 496 1380 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 0 561 1380 592
<< labels >>
flabel locali s 581 357 615 391 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 397 289 431 323 0 FreeSans 340 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 1380 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 1380 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 1225 357 1259 391 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
flabel locali s 121 153 155 187 0 FreeSans 340 0 0 0 Q_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 277 1380 582
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 0 195 1380 275
string MASKHINTS_STDCELL 0 0 1380 544
string generator omtix place
<< end >>
