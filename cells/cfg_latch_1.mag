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
rect 215 47 245 131
rect 307 47 337 131
rect 583 47 613 131
rect 675 47 705 131
rect 767 47 797 131
rect 1043 47 1073 131
rect 1135 47 1165 131
<< scpmoshvt >>
rect 1227 369 1257 497
rect 491 387 521 497
rect 123 413 153 497
rect 215 413 245 497
rect 767 413 797 497
rect 859 413 889 497
rect 951 413 981 497
<< ndiff >>
rect 155 47 215 69
rect 245 47 307 69
rect 337 47 397 69
rect 523 47 583 69
rect 613 47 675 69
rect 705 47 767 69
rect 797 47 857 69
rect 983 47 1043 69
rect 1073 47 1135 69
rect 1165 47 1225 69
rect 155 69 167 103
rect 201 69 215 103
rect 245 69 259 103
rect 293 69 307 103
rect 337 69 351 103
rect 385 69 397 103
rect 523 69 535 103
rect 569 69 583 103
rect 613 69 627 103
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 767 103
rect 797 69 811 103
rect 845 69 857 103
rect 983 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1135 103
rect 1165 69 1179 103
rect 1213 69 1225 103
rect 155 103 215 131
rect 245 103 307 131
rect 337 103 397 131
rect 523 103 583 131
rect 613 103 675 131
rect 705 103 767 131
rect 797 103 857 131
rect 983 103 1043 131
rect 1073 103 1135 131
rect 1165 103 1225 131
<< pdiff >>
rect 1167 369 1227 441
rect 1257 369 1317 441
rect 431 387 491 441
rect 521 387 581 441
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
rect 167 69 201 103
rect 259 69 293 103
rect 351 69 385 103
rect 535 69 569 103
rect 627 69 661 103
rect 719 69 753 103
rect 811 69 845 103
rect 995 69 1029 103
rect 1087 69 1121 103
rect 1179 69 1213 103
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
rect 215 21 245 47
rect 307 21 337 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 215 131 245 177
rect 307 131 337 279
rect 583 131 613 291
rect 675 131 705 177
rect 767 131 797 189
rect 1043 131 1073 291
rect 1135 131 1165 211
rect 197 177 263 187
rect 381 177 447 187
rect 657 177 723 187
rect 841 177 907 187
rect 197 187 213 189
rect 247 187 263 221
rect 381 187 397 221
rect 431 187 447 189
rect 657 187 673 221
rect 707 187 723 221
rect 841 187 857 189
rect 891 187 907 221
rect 123 189 213 219
rect 431 189 521 219
rect 767 189 857 219
rect 1117 211 1183 221
rect 123 219 153 413
rect 197 219 213 221
rect 431 219 447 221
rect 491 219 521 387
rect 841 219 857 221
rect 197 221 263 231
rect 381 221 447 231
rect 657 221 723 231
rect 841 221 907 231
rect 1117 221 1133 255
rect 1167 221 1183 223
rect 1167 223 1257 253
rect 859 231 889 413
rect 1167 253 1183 255
rect 1227 253 1257 369
rect 1117 255 1183 265
rect 289 279 355 289
rect 657 279 723 289
rect 933 279 999 289
rect 289 289 305 291
rect 339 289 355 323
rect 657 289 673 291
rect 707 289 723 291
rect 933 289 949 323
rect 983 289 999 291
rect 215 291 305 321
rect 583 291 673 321
rect 707 291 797 321
rect 983 291 1073 321
rect 215 321 245 413
rect 289 321 305 323
rect 657 321 673 323
rect 707 321 723 323
rect 767 321 797 413
rect 983 321 999 323
rect 289 323 355 333
rect 657 323 723 333
rect 933 323 999 333
rect 951 333 981 413
rect 123 497 153 523
rect 215 497 245 523
rect 491 497 521 523
rect 767 497 797 523
rect 859 497 889 523
rect 951 497 981 523
rect 1227 497 1257 523
<< polycont >>
rect 213 187 247 221
rect 397 187 431 221
rect 673 187 707 221
rect 857 187 891 221
rect 1133 221 1167 255
rect 305 289 339 323
rect 673 289 707 323
rect 949 289 983 323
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
rect 259 17 293 69
rect 811 17 845 69
rect 1087 17 1121 69
rect 167 53 201 69
rect 351 53 385 69
rect 535 53 569 69
rect 627 53 661 69
rect 719 53 753 69
rect 995 53 1029 69
rect 1179 53 1213 69
rect 259 103 293 119
rect 351 103 385 153
rect 719 103 753 119
rect 811 103 845 119
rect 995 103 1029 221
rect 1087 103 1121 119
rect 385 153 431 187
rect 167 187 213 255
rect 247 187 293 255
rect 351 187 397 221
rect 431 187 477 221
rect 627 187 673 221
rect 707 187 753 221
rect 811 187 857 221
rect 891 187 937 221
rect 397 221 707 255
rect 857 221 995 255
rect 1029 221 1133 255
rect 1167 221 1183 255
rect 289 289 305 323
rect 339 289 673 323
rect 707 289 723 323
rect 857 289 949 323
rect 983 289 999 323
rect 857 323 891 357
rect 75 357 121 391
rect 259 357 305 391
rect 569 357 615 391
rect 719 357 891 391
rect 1133 357 1179 391
rect 75 391 109 441
rect 259 391 293 441
rect 535 391 569 441
rect 719 391 753 425
rect 1179 391 1213 441
rect 167 425 201 441
rect 811 425 845 441
rect 903 425 937 441
rect 1271 425 1305 441
rect 75 475 109 491
rect 167 475 201 527
rect 259 475 293 491
rect 443 475 477 491
rect 535 475 569 491
rect 719 475 753 491
rect 811 475 845 491
rect 903 475 937 527
rect 995 475 1029 491
rect 1179 475 1213 491
rect 1271 475 1305 527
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
rect 167 85 201 119
rect 535 85 569 119
rect 627 85 661 119
rect 1179 85 1213 119
rect 351 153 385 187
rect 213 221 247 255
rect 995 221 1029 255
rect 121 357 155 391
rect 305 357 339 391
rect 535 357 569 391
rect 1179 357 1213 391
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
rect 155 79 213 85
rect 523 79 581 85
rect 615 79 673 85
rect 1167 79 1225 85
rect 155 85 167 119
rect 201 85 213 119
rect 523 85 535 119
rect 569 85 581 119
rect 615 85 627 119
rect 661 85 673 119
rect 1167 85 1179 119
rect 1213 85 1225 119
rect 155 119 213 125
rect 523 119 581 125
rect 615 119 673 125
rect 1167 119 1225 125
rect 170 125 198 156
rect 538 125 566 351
rect 630 125 658 428
rect 1182 125 1210 351
rect 339 147 397 153
rect 339 153 351 187
rect 385 153 397 187
rect 124 156 198 184
rect 124 184 152 351
rect 339 187 397 193
rect 354 193 382 224
rect 201 215 259 221
rect 983 215 1041 221
rect 201 221 213 255
rect 247 221 259 255
rect 983 221 995 255
rect 1029 221 1041 255
rect 308 224 382 252
rect 308 252 336 351
rect 201 255 259 261
rect 983 255 1041 261
rect 216 261 244 428
rect 998 261 1026 419
rect 109 351 167 357
rect 293 351 351 357
rect 523 351 581 357
rect 1167 351 1225 357
rect 109 357 121 391
rect 155 357 167 391
rect 293 357 305 391
rect 339 357 351 391
rect 523 357 535 391
rect 569 357 581 391
rect 1167 357 1179 391
rect 1213 357 1225 391
rect 109 391 167 397
rect 293 391 351 397
rect 523 391 581 397
rect 1167 391 1225 397
rect 428 419 492 425
rect 704 419 765 425
rect 983 419 1041 425
rect 428 425 443 428
rect 477 425 492 428
rect 704 425 719 428
rect 753 425 765 459
rect 983 425 995 459
rect 1029 425 1041 459
rect 216 428 443 456
rect 477 428 719 456
rect 428 456 443 459
rect 477 456 492 459
rect 704 456 719 459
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
flabel locali s 1133 357 1167 391 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
flabel locali s 121 357 155 391 0 FreeSans 340 0 0 0 Q_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 344 283 345 361 344 651 345 729 344 927 345 1005 344 1380 345 0 345 1380 582
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 0 167 1380 343
string MASKHINTS_STDCELL 0 0 1380 544
string generator omtix place
<< end >>
