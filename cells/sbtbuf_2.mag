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
rect 123 47 153 157
rect 399 47 429 147
rect 675 47 705 131
rect 951 47 981 177
rect 1043 47 1073 177
<< scpmoshvt >>
rect 399 302 429 497
rect 491 302 521 497
rect 583 302 613 497
rect 675 302 705 497
rect 767 302 797 497
rect 1135 369 1165 497
rect 123 387 153 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 213 69
rect 339 47 399 69
rect 429 47 489 69
rect 615 47 675 69
rect 705 47 765 69
rect 891 47 951 69
rect 981 47 1043 69
rect 1073 47 1133 69
rect 63 69 75 103
rect 109 69 123 103
rect 153 69 167 103
rect 201 69 213 103
rect 339 69 351 103
rect 385 69 399 103
rect 429 69 443 103
rect 477 69 489 103
rect 615 69 627 103
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 765 103
rect 891 69 903 103
rect 937 69 951 103
rect 981 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1133 103
rect 63 103 123 157
rect 153 103 213 157
rect 339 103 399 147
rect 429 103 489 147
rect 615 103 675 131
rect 705 103 765 131
rect 891 103 951 177
rect 981 103 1043 177
rect 1073 103 1133 177
<< pdiff >>
rect 339 302 399 441
rect 429 302 491 441
rect 521 302 583 441
rect 613 302 675 441
rect 705 302 767 441
rect 797 302 857 441
rect 1075 369 1135 441
rect 1165 369 1225 441
rect 63 387 123 441
rect 153 387 213 441
rect 63 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 213 475
rect 339 441 351 475
rect 385 441 399 475
rect 429 441 443 475
rect 477 441 491 475
rect 521 441 535 475
rect 569 441 583 475
rect 613 441 627 475
rect 661 441 675 475
rect 705 441 719 475
rect 753 441 767 475
rect 797 441 811 475
rect 845 441 857 475
rect 1075 441 1087 475
rect 1121 441 1135 475
rect 1165 441 1179 475
rect 1213 441 1225 475
rect 63 475 123 497
rect 153 475 213 497
rect 339 475 399 497
rect 429 475 491 497
rect 521 475 583 497
rect 613 475 675 497
rect 705 475 767 497
rect 797 475 857 497
rect 1075 475 1135 497
rect 1165 475 1225 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 351 69 385 103
rect 443 69 477 103
rect 627 69 661 103
rect 719 69 753 103
rect 903 69 937 103
rect 995 69 1029 103
rect 1087 69 1121 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 351 441 385 475
rect 443 441 477 475
rect 535 441 569 475
rect 627 441 661 475
rect 719 441 753 475
rect 811 441 845 475
rect 1087 441 1121 475
rect 1179 441 1213 475
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 675 21 705 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 675 131 705 223
rect 399 147 429 223
rect 123 157 153 211
rect 951 177 981 211
rect 1043 177 1073 223
rect 105 211 171 221
rect 289 211 355 221
rect 565 211 631 221
rect 749 211 815 221
rect 933 211 999 221
rect 1117 211 1183 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 355 223
rect 565 221 581 223
rect 615 221 631 223
rect 749 221 765 255
rect 799 221 815 255
rect 933 221 949 255
rect 983 221 999 223
rect 1117 221 1133 255
rect 1167 221 1183 255
rect 339 223 429 253
rect 491 223 581 253
rect 615 223 705 253
rect 983 223 1073 253
rect 339 253 355 255
rect 399 253 429 302
rect 491 253 521 302
rect 565 253 581 255
rect 615 253 631 255
rect 675 253 705 302
rect 983 253 999 255
rect 105 255 171 265
rect 289 255 355 265
rect 565 255 631 265
rect 749 255 815 265
rect 933 255 999 265
rect 1117 255 1183 265
rect 123 265 153 387
rect 583 265 613 302
rect 767 265 797 302
rect 1135 265 1165 369
rect 123 497 153 523
rect 399 497 429 523
rect 491 497 521 523
rect 583 497 613 523
rect 675 497 705 523
rect 767 497 797 523
rect 1135 497 1165 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 581 221 615 255
rect 765 221 799 255
rect 949 221 983 255
rect 1133 221 1167 255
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
rect 75 17 109 69
rect 719 17 753 69
rect 903 17 937 69
rect 1087 17 1121 69
rect 167 53 201 69
rect 351 53 385 69
rect 443 53 477 69
rect 627 53 661 69
rect 995 53 1029 69
rect 75 103 109 119
rect 167 103 201 153
rect 627 103 661 153
rect 719 103 753 119
rect 903 103 937 119
rect 1087 103 1121 119
rect 167 153 293 187
rect 627 153 903 187
rect 259 187 293 221
rect 903 187 937 221
rect 105 221 121 255
rect 155 221 171 255
rect 259 221 305 255
rect 339 221 355 255
rect 535 221 581 255
rect 615 221 627 255
rect 661 221 765 255
rect 799 221 845 255
rect 903 221 949 255
rect 983 221 995 255
rect 1087 221 1133 255
rect 1167 221 1183 255
rect 259 255 293 357
rect 535 255 569 289
rect 1087 255 1121 289
rect 535 289 719 323
rect 753 289 1121 323
rect 167 357 293 391
rect 385 357 431 391
rect 719 357 903 391
rect 937 357 1213 391
rect 167 391 201 441
rect 351 391 385 441
rect 1087 391 1121 441
rect 75 425 109 441
rect 535 425 569 441
rect 719 425 753 441
rect 1179 425 1213 441
rect 75 475 109 527
rect 167 475 201 491
rect 351 475 385 491
rect 443 475 477 491
rect 535 475 569 527
rect 627 475 661 491
rect 719 475 753 527
rect 811 475 845 491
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
rect 351 85 385 119
rect 443 85 477 119
rect 995 85 1029 119
rect 903 153 937 187
rect 627 221 661 255
rect 995 221 1029 255
rect 719 289 753 323
rect 351 357 385 391
rect 903 357 937 391
rect 443 425 477 459
rect 627 425 661 459
rect 811 425 845 459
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
rect 339 79 397 85
rect 431 79 492 85
rect 980 79 1041 85
rect 339 85 351 119
rect 385 85 397 119
rect 431 85 443 119
rect 477 85 492 88
rect 980 85 995 88
rect 1029 85 1041 119
rect 477 88 995 116
rect 477 116 492 119
rect 980 116 995 119
rect 339 119 397 125
rect 431 119 492 125
rect 980 119 1041 125
rect 354 125 382 351
rect 891 147 952 153
rect 891 153 903 187
rect 937 153 952 156
rect 937 156 1026 184
rect 937 184 952 187
rect 998 184 1026 215
rect 891 187 952 193
rect 906 193 934 351
rect 615 215 673 221
rect 983 215 1041 221
rect 615 221 627 255
rect 661 221 673 255
rect 983 221 995 255
rect 1029 221 1041 255
rect 615 255 673 261
rect 983 255 1041 261
rect 630 261 658 360
rect 707 283 765 289
rect 707 289 719 323
rect 753 289 765 323
rect 707 323 765 329
rect 722 329 750 360
rect 339 351 397 357
rect 891 351 949 357
rect 339 357 351 391
rect 385 357 397 391
rect 891 357 903 391
rect 937 357 949 391
rect 446 360 750 388
rect 339 391 397 397
rect 891 391 949 397
rect 431 419 492 425
rect 612 419 676 425
rect 796 419 857 425
rect 431 425 443 459
rect 477 425 492 428
rect 612 425 627 428
rect 661 425 676 428
rect 796 425 811 428
rect 845 425 857 459
rect 477 428 627 456
rect 661 428 811 456
rect 477 456 492 459
rect 612 456 627 459
rect 661 456 676 459
rect 796 456 811 459
rect 431 459 492 465
rect 612 459 676 465
rect 796 459 857 465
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
flabel locali s 121 221 155 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 765 221 799 255 0 FreeSans 340 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 1288 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 397 357 431 391 0 FreeSans 340 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 277 1288 582
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NPC 0 195 1288 275
string MASKHINTS_STDCELL 0 0 1288 544
string generator omtix place
<< end >>
