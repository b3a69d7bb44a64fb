magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 1288 261
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 307 47 337 131
rect 399 47 429 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1135 47 1165 131
<< scpmoshvt >>
rect 123 413 153 497
rect 215 413 245 497
rect 307 413 337 497
rect 399 413 429 497
rect 491 413 521 497
rect 583 413 613 497
rect 675 413 705 497
rect 951 413 981 497
rect 1043 413 1073 497
rect 1135 413 1165 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 307 69
rect 337 47 399 69
rect 429 47 489 69
rect 615 47 675 69
rect 705 47 767 69
rect 797 47 859 69
rect 889 47 951 69
rect 981 47 1043 69
rect 1073 47 1135 69
rect 1165 47 1225 69
rect 63 69 75 103
rect 109 69 123 103
rect 153 69 167 103
rect 201 69 215 103
rect 245 69 259 103
rect 293 69 307 103
rect 337 69 351 103
rect 385 69 399 103
rect 429 69 443 103
rect 477 69 489 103
rect 615 69 627 103
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 767 103
rect 797 69 811 103
rect 845 69 859 103
rect 889 69 903 103
rect 937 69 951 103
rect 981 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1135 103
rect 1165 69 1179 103
rect 1213 69 1225 103
rect 63 103 123 131
rect 153 103 215 131
rect 245 103 307 131
rect 337 103 399 131
rect 429 103 489 131
rect 615 103 675 131
rect 705 103 767 131
rect 797 103 859 131
rect 889 103 951 131
rect 981 103 1043 131
rect 1073 103 1135 131
rect 1165 103 1225 131
<< pdiff >>
rect 63 413 123 441
rect 153 413 215 441
rect 245 413 307 441
rect 337 413 399 441
rect 429 413 491 441
rect 521 413 583 441
rect 613 413 675 441
rect 705 413 765 441
rect 891 413 951 441
rect 981 413 1043 441
rect 1073 413 1135 441
rect 1165 413 1225 441
rect 63 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 215 475
rect 245 441 259 475
rect 293 441 307 475
rect 337 441 351 475
rect 385 441 399 475
rect 429 441 443 475
rect 477 441 491 475
rect 521 441 535 475
rect 569 441 583 475
rect 613 441 627 475
rect 661 441 675 475
rect 705 441 719 475
rect 753 441 765 475
rect 891 441 903 475
rect 937 441 951 475
rect 981 441 995 475
rect 1029 441 1043 475
rect 1073 441 1087 475
rect 1121 441 1135 475
rect 1165 441 1179 475
rect 1213 441 1225 475
rect 63 475 123 497
rect 153 475 215 497
rect 245 475 307 497
rect 337 475 399 497
rect 429 475 491 497
rect 521 475 583 497
rect 613 475 675 497
rect 705 475 765 497
rect 891 475 951 497
rect 981 475 1043 497
rect 1073 475 1135 497
rect 1165 475 1225 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 351 69 385 103
rect 443 69 477 103
rect 627 69 661 103
rect 719 69 753 103
rect 811 69 845 103
rect 903 69 937 103
rect 995 69 1029 103
rect 1087 69 1121 103
rect 1179 69 1213 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 259 441 293 475
rect 351 441 385 475
rect 443 441 477 475
rect 535 441 569 475
rect 627 441 661 475
rect 719 441 753 475
rect 903 441 937 475
rect 995 441 1029 475
rect 1087 441 1121 475
rect 1179 441 1213 475
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 123 131 153 279
rect 215 131 245 177
rect 307 131 337 279
rect 399 131 429 223
rect 675 131 705 177
rect 767 131 797 291
rect 859 131 889 177
rect 951 131 981 291
rect 1043 131 1073 177
rect 1135 131 1165 279
rect 197 177 263 187
rect 657 177 723 187
rect 841 177 907 187
rect 1025 177 1091 187
rect 197 187 213 221
rect 247 187 263 221
rect 657 187 673 189
rect 707 187 723 221
rect 841 187 857 221
rect 891 187 907 221
rect 1025 187 1041 221
rect 1075 187 1091 221
rect 583 189 673 219
rect 473 211 539 221
rect 583 219 613 413
rect 657 219 673 221
rect 197 221 263 231
rect 473 221 489 223
rect 523 221 539 255
rect 657 221 723 231
rect 841 221 907 231
rect 1025 221 1091 231
rect 399 223 489 253
rect 215 231 245 413
rect 1043 231 1073 413
rect 399 253 429 413
rect 473 253 489 255
rect 473 255 539 265
rect 105 279 171 289
rect 289 279 355 289
rect 657 279 723 289
rect 841 279 907 289
rect 1117 279 1183 289
rect 105 289 121 323
rect 155 289 171 323
rect 289 289 305 323
rect 339 289 355 323
rect 657 289 673 323
rect 707 289 723 291
rect 841 289 857 323
rect 891 289 907 291
rect 1117 289 1133 323
rect 1167 289 1183 323
rect 707 291 797 321
rect 891 291 981 321
rect 473 313 539 323
rect 707 321 723 323
rect 891 321 907 323
rect 951 321 981 413
rect 105 323 171 333
rect 289 323 355 333
rect 473 323 489 357
rect 523 323 539 357
rect 657 323 723 333
rect 841 323 907 333
rect 1117 323 1183 333
rect 123 333 153 413
rect 307 333 337 413
rect 675 333 705 413
rect 1135 333 1165 413
rect 473 357 539 367
rect 491 367 521 413
rect 123 497 153 523
rect 215 497 245 523
rect 307 497 337 523
rect 399 497 429 523
rect 491 497 521 523
rect 583 497 613 523
rect 675 497 705 523
rect 951 497 981 523
rect 1043 497 1073 523
rect 1135 497 1165 523
<< polycont >>
rect 213 187 247 221
rect 673 187 707 221
rect 857 187 891 221
rect 1041 187 1075 221
rect 489 221 523 255
rect 121 289 155 323
rect 305 289 339 323
rect 673 289 707 323
rect 857 289 891 323
rect 1133 289 1167 323
rect 489 323 523 357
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
rect 1259 -17 1288 17
rect 167 17 201 69
rect 627 17 661 69
rect 995 17 1029 69
rect 75 53 109 69
rect 259 53 293 69
rect 351 53 385 69
rect 443 53 477 69
rect 719 53 753 69
rect 811 53 845 69
rect 903 53 937 69
rect 1087 53 1121 69
rect 1179 53 1213 69
rect 167 103 201 119
rect 259 103 293 119
rect 351 103 385 153
rect 627 103 661 119
rect 719 103 753 119
rect 903 103 937 119
rect 995 103 1029 119
rect 1087 103 1121 119
rect 75 153 109 221
rect 167 153 293 187
rect 489 153 535 187
rect 627 153 753 187
rect 167 187 213 221
rect 247 187 293 221
rect 627 187 673 221
rect 707 187 753 221
rect 811 187 857 221
rect 891 187 937 221
rect 995 187 1041 221
rect 1075 187 1121 221
rect 477 221 489 255
rect 523 221 539 255
rect 995 221 1075 255
rect 995 255 1029 357
rect 75 289 121 323
rect 155 289 167 323
rect 293 289 305 323
rect 339 289 355 323
rect 489 289 535 323
rect 657 289 673 323
rect 707 289 723 323
rect 841 289 857 323
rect 891 289 907 323
rect 1121 289 1133 323
rect 1167 289 1183 323
rect 75 323 109 357
rect 443 323 489 357
rect 523 323 569 357
rect 167 357 385 391
rect 489 357 523 391
rect 627 357 1029 391
rect 1087 357 1179 391
rect 167 391 201 441
rect 351 391 385 441
rect 627 391 661 441
rect 1087 391 1121 441
rect 75 425 109 441
rect 443 425 477 441
rect 995 425 1029 441
rect 1179 425 1213 441
rect 75 475 109 527
rect 167 475 201 491
rect 259 475 293 491
rect 351 475 385 491
rect 443 475 477 527
rect 535 475 569 491
rect 627 475 661 491
rect 719 475 753 491
rect 903 475 937 491
rect 995 475 1029 527
rect 1087 475 1121 491
rect 1179 475 1213 527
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
rect 1259 527 1288 561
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
rect 75 85 109 119
rect 443 85 477 119
rect 811 85 845 119
rect 1179 85 1213 119
rect 351 153 385 187
rect 535 153 569 187
rect 903 153 937 187
rect 995 153 1029 187
rect 75 221 109 255
rect 443 221 477 255
rect 167 289 201 323
rect 259 289 293 323
rect 535 289 569 323
rect 1087 289 1121 323
rect 75 357 109 391
rect 1179 357 1213 391
rect 259 425 293 459
rect 535 425 569 459
rect 719 425 753 459
rect 903 425 937 459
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
<< metal1 >>
rect 0 -48 1288 -17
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
rect 1259 -17 1288 17
rect 0 17 1288 48
rect 63 79 124 85
rect 428 79 489 85
rect 799 79 860 85
rect 1167 79 1225 85
rect 63 85 75 119
rect 109 85 124 88
rect 428 85 443 88
rect 477 85 489 119
rect 799 85 811 119
rect 845 85 860 88
rect 1167 85 1179 119
rect 1213 85 1225 119
rect 109 88 443 116
rect 845 88 1026 116
rect 109 116 124 119
rect 428 116 443 119
rect 845 116 860 119
rect 998 116 1026 147
rect 63 119 124 125
rect 428 119 489 125
rect 799 119 860 125
rect 1167 119 1225 125
rect 1182 125 1210 351
rect 339 147 397 153
rect 520 147 581 153
rect 891 147 949 153
rect 983 147 1041 153
rect 339 153 351 187
rect 385 153 397 187
rect 520 153 535 156
rect 569 153 581 187
rect 891 153 903 187
rect 937 153 949 187
rect 983 153 995 187
rect 1029 153 1041 187
rect 446 156 535 184
rect 446 184 474 215
rect 520 184 535 187
rect 339 187 397 193
rect 520 187 581 193
rect 891 187 949 193
rect 983 187 1041 193
rect 354 193 382 360
rect 906 193 934 224
rect 63 215 124 221
rect 431 215 489 221
rect 63 221 75 255
rect 109 221 124 224
rect 431 221 443 255
rect 477 221 489 255
rect 109 224 290 252
rect 538 224 934 252
rect 109 252 124 255
rect 262 252 290 283
rect 538 252 566 283
rect 63 255 124 261
rect 431 255 489 261
rect 155 283 213 289
rect 247 283 305 289
rect 523 283 581 289
rect 1075 283 1133 289
rect 155 289 167 323
rect 201 289 213 323
rect 247 289 259 323
rect 293 289 305 323
rect 523 289 535 323
rect 569 289 581 323
rect 1075 289 1087 323
rect 1121 289 1133 323
rect 155 323 213 329
rect 247 323 305 329
rect 523 323 581 329
rect 1075 323 1133 329
rect 170 329 198 360
rect 1090 329 1118 360
rect 63 351 124 357
rect 1167 351 1225 357
rect 63 357 75 391
rect 109 357 124 360
rect 1167 357 1179 391
rect 1213 357 1225 391
rect 109 360 198 388
rect 262 360 1118 388
rect 109 388 124 391
rect 262 388 290 419
rect 63 391 124 397
rect 1167 391 1225 397
rect 247 419 305 425
rect 523 419 584 425
rect 704 419 768 425
rect 888 419 949 425
rect 247 425 259 459
rect 293 425 305 459
rect 523 425 535 459
rect 569 425 584 428
rect 704 425 719 428
rect 753 425 768 428
rect 888 425 903 428
rect 937 425 949 459
rect 569 428 719 456
rect 753 428 903 456
rect 569 456 584 459
rect 704 456 719 459
rect 753 456 768 459
rect 888 456 903 459
rect 247 459 305 465
rect 523 459 584 465
rect 704 459 768 465
rect 888 459 949 465
rect 0 496 1288 527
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
rect 1259 527 1288 561
rect 0 561 1288 592
<< labels >>
flabel locali s 489 153 523 187 0 FreeSans 340 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 289 339 323 0 FreeSans 340 0 0 0 A1
port 2 nsew signal input
flabel locali s 489 357 523 391 0 FreeSans 340 0 0 0 A2
port 3 nsew signal input
flabel locali s 673 289 707 323 0 FreeSans 340 0 0 0 A3
port 4 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 340 0 0 0 S0
port 5 nsew signal input
flabel locali s 213 153 247 187 0 FreeSans 340 0 0 0 S1
port 6 nsew signal input
flabel locali s 857 289 891 323 0 FreeSans 340 0 0 0 S2
port 7 nsew signal input
flabel locali s 673 153 707 187 0 FreeSans 340 0 0 0 S3
port 8 nsew signal input
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 1288 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 1133 357 1167 391 0 FreeSans 340 0 0 0 X
port 13 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 388 1288 582
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NPC 0 167 1288 377
string MASKHINTS_STDCELL 0 0 1288 544
string generator omtix place
<< end >>
