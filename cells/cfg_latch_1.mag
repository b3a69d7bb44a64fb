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
rect 767 47 797 131
rect 859 47 889 131
rect 1135 47 1165 131
rect 1227 47 1257 131
<< scpmoshvt >>
rect 123 302 153 386
rect 215 302 245 386
rect 491 302 521 386
rect 583 302 613 386
rect 859 302 889 386
rect 1135 302 1165 386
rect 1227 302 1257 386
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 305 69
rect 431 47 491 69
rect 521 47 581 69
rect 707 47 767 69
rect 797 47 859 69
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
rect 569 69 581 103
rect 707 69 719 103
rect 753 69 767 103
rect 797 69 811 103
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
rect 521 103 581 131
rect 707 103 767 131
rect 797 103 859 131
rect 889 103 949 131
rect 1075 103 1135 131
rect 1165 103 1227 131
rect 1257 103 1317 131
<< pdiff >>
rect 63 302 123 315
rect 153 302 215 315
rect 245 302 305 315
rect 431 302 491 315
rect 521 302 583 315
rect 613 302 673 315
rect 799 302 859 315
rect 889 302 949 315
rect 1075 302 1135 315
rect 1165 302 1227 315
rect 1257 302 1317 315
rect 63 315 75 349
rect 109 315 123 349
rect 153 315 167 349
rect 201 315 215 349
rect 245 315 259 349
rect 293 315 305 349
rect 431 315 443 349
rect 477 315 491 349
rect 521 315 535 349
rect 569 315 583 349
rect 613 315 627 349
rect 661 315 673 349
rect 799 315 811 349
rect 845 315 859 349
rect 889 315 903 349
rect 937 315 949 349
rect 1075 315 1087 349
rect 1121 315 1135 349
rect 1165 315 1179 349
rect 1213 315 1227 349
rect 1257 315 1271 349
rect 1305 315 1317 349
rect 63 349 123 386
rect 153 349 215 386
rect 245 349 305 386
rect 431 349 491 386
rect 521 349 583 386
rect 613 349 673 386
rect 799 349 859 386
rect 889 349 949 386
rect 1075 349 1135 386
rect 1165 349 1227 386
rect 1257 349 1317 386
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 443 69 477 103
rect 535 69 569 103
rect 719 69 753 103
rect 811 69 845 103
rect 903 69 937 103
rect 1087 69 1121 103
rect 1179 69 1213 103
rect 1271 69 1305 103
<< pdiffc >>
rect 75 315 109 349
rect 167 315 201 349
rect 259 315 293 349
rect 443 315 477 349
rect 535 315 569 349
rect 627 315 661 349
rect 811 315 845 349
rect 903 315 937 349
rect 1087 315 1121 349
rect 1179 315 1213 349
rect 1271 315 1305 349
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 491 21 521 47
rect 767 21 797 47
rect 859 21 889 47
rect 1135 21 1165 47
rect 1227 21 1257 47
rect 123 131 153 211
rect 215 131 245 223
rect 491 131 521 211
rect 767 131 797 223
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
rect 1025 221 1041 255
rect 1075 221 1091 223
rect 1209 221 1225 255
rect 1259 221 1275 255
rect 215 223 305 253
rect 583 223 673 253
rect 707 223 797 253
rect 1075 223 1165 253
rect 215 253 245 302
rect 289 253 305 255
rect 583 253 613 302
rect 657 253 673 255
rect 707 253 723 255
rect 1075 253 1091 255
rect 1135 253 1165 302
rect 105 255 171 265
rect 289 255 355 265
rect 473 255 539 265
rect 657 255 723 265
rect 841 255 907 265
rect 1025 255 1091 265
rect 1209 255 1275 265
rect 123 265 153 302
rect 491 265 521 302
rect 859 265 889 302
rect 1227 265 1257 302
rect 123 386 153 412
rect 215 386 245 412
rect 491 386 521 412
rect 583 386 613 412
rect 859 386 889 412
rect 1135 386 1165 412
rect 1227 386 1257 412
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
rect 719 17 753 69
rect 1179 17 1213 69
rect 75 53 109 69
rect 259 53 293 69
rect 443 53 477 69
rect 535 53 569 69
rect 811 53 845 69
rect 903 53 937 69
rect 1087 53 1121 69
rect 1271 53 1305 69
rect 75 103 109 153
rect 167 103 201 119
rect 443 103 477 153
rect 535 103 569 153
rect 719 103 753 119
rect 811 103 845 119
rect 1087 103 1121 153
rect 1179 103 1213 119
rect 1271 103 1305 153
rect 109 153 155 187
rect 397 153 443 187
rect 535 153 627 187
rect 719 153 1087 187
rect 1225 153 1271 187
rect 719 187 753 221
rect 75 221 121 255
rect 155 221 167 255
rect 259 221 305 255
rect 339 221 489 255
rect 523 221 569 255
rect 627 221 673 255
rect 707 221 753 255
rect 845 221 857 255
rect 891 221 937 255
rect 1029 221 1041 255
rect 1075 221 1121 255
rect 1213 221 1225 255
rect 1259 221 1305 255
rect 75 299 109 315
rect 167 299 201 315
rect 259 299 293 315
rect 443 299 477 315
rect 535 299 569 315
rect 627 299 661 315
rect 811 299 845 315
rect 903 299 937 315
rect 1087 299 1121 315
rect 1179 299 1213 315
rect 1271 299 1305 315
rect 75 349 109 357
rect 167 349 201 527
rect 259 349 293 357
rect 443 349 477 357
rect 535 349 569 391
rect 627 349 661 527
rect 811 349 845 357
rect 903 349 937 357
rect 1087 349 1121 357
rect 1179 349 1213 527
rect 1271 349 1305 357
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
rect 259 85 293 119
rect 903 85 937 119
rect 75 153 109 187
rect 443 153 477 187
rect 627 153 661 187
rect 1087 153 1121 187
rect 1271 153 1305 187
rect 167 221 201 255
rect 811 221 845 255
rect 995 221 1029 255
rect 1179 221 1213 255
rect 75 357 109 391
rect 259 357 293 391
rect 443 357 477 391
rect 811 357 845 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1271 357 1305 391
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
rect 247 79 308 85
rect 891 79 949 85
rect 247 85 259 119
rect 293 85 308 88
rect 891 85 903 119
rect 937 85 949 119
rect 293 88 842 116
rect 293 116 308 119
rect 814 116 842 215
rect 247 119 308 125
rect 891 119 949 125
rect 262 125 290 351
rect 906 125 934 351
rect 63 147 121 153
rect 431 147 489 153
rect 615 147 673 153
rect 1075 147 1133 153
rect 1259 147 1317 153
rect 63 153 75 187
rect 109 153 121 187
rect 431 153 443 187
rect 477 153 489 187
rect 615 153 627 187
rect 661 153 673 187
rect 1075 153 1087 187
rect 1121 153 1133 187
rect 1259 153 1271 187
rect 1305 153 1317 187
rect 63 187 121 193
rect 431 187 489 193
rect 615 187 673 193
rect 1075 187 1133 193
rect 1259 187 1317 193
rect 78 193 106 351
rect 446 193 474 351
rect 630 193 658 360
rect 1090 193 1118 224
rect 1274 193 1302 351
rect 155 215 213 221
rect 799 215 857 221
rect 983 215 1041 221
rect 1164 215 1225 221
rect 155 221 167 255
rect 201 221 213 255
rect 799 221 811 255
rect 845 221 857 255
rect 983 221 995 255
rect 1029 221 1041 255
rect 1164 221 1179 224
rect 1213 221 1225 255
rect 1090 224 1179 252
rect 1090 252 1118 351
rect 1164 252 1179 255
rect 155 255 213 261
rect 799 255 857 261
rect 983 255 1041 261
rect 1164 255 1225 261
rect 170 261 198 428
rect 998 261 1026 428
rect 63 351 121 357
rect 247 351 305 357
rect 431 351 489 357
rect 796 351 857 357
rect 891 351 949 357
rect 1075 351 1133 357
rect 1259 351 1317 357
rect 63 357 75 391
rect 109 357 121 391
rect 247 357 259 391
rect 293 357 305 391
rect 431 357 443 391
rect 477 357 489 391
rect 796 357 811 360
rect 845 357 857 391
rect 891 357 903 391
rect 937 357 949 391
rect 1075 357 1087 391
rect 1121 357 1133 391
rect 1259 357 1271 391
rect 1305 357 1317 391
rect 630 360 811 388
rect 796 388 811 391
rect 63 391 121 397
rect 247 391 305 397
rect 431 391 489 397
rect 796 391 857 397
rect 891 391 949 397
rect 1075 391 1133 397
rect 1259 391 1317 397
rect 446 397 474 428
rect 906 397 934 428
rect 170 428 1026 456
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
flabel locali s 581 153 615 187 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 340 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 1380 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 1380 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 1225 153 1259 187 0 FreeSans 340 0 0 0 Q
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
string MASKHINTS_NPC 0 201 1380 275
string MASKHINTS_STDCELL 0 0 1380 544
string generator omtix place
<< end >>
