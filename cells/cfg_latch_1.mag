magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 1196 261
<< scnmos >>
rect 123 47 153 131
rect 399 47 429 131
rect 491 47 521 131
rect 583 47 613 131
rect 675 47 705 131
rect 951 47 981 131
rect 1043 47 1073 131
<< scpmoshvt >>
rect 123 413 153 497
rect 399 413 429 497
rect 491 413 521 497
rect 583 413 613 497
rect 675 413 705 497
rect 951 413 981 497
rect 1043 413 1073 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 213 69
rect 339 47 399 69
rect 429 47 491 69
rect 521 47 583 69
rect 613 47 675 69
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
rect 477 69 491 103
rect 521 69 535 103
rect 569 69 583 103
rect 613 69 627 103
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 765 103
rect 891 69 903 103
rect 937 69 951 103
rect 981 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1133 103
rect 63 103 123 131
rect 153 103 213 131
rect 339 103 399 131
rect 429 103 491 131
rect 521 103 583 131
rect 613 103 675 131
rect 705 103 765 131
rect 891 103 951 131
rect 981 103 1043 131
rect 1073 103 1133 131
<< pdiff >>
rect 63 413 123 441
rect 153 413 213 441
rect 339 413 399 441
rect 429 413 491 441
rect 521 413 583 441
rect 613 413 675 441
rect 705 413 765 441
rect 891 413 951 441
rect 981 413 1043 441
rect 1073 413 1133 441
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
rect 753 441 765 475
rect 891 441 903 475
rect 937 441 951 475
rect 981 441 995 475
rect 1029 441 1043 475
rect 1073 441 1087 475
rect 1121 441 1133 475
rect 63 475 123 497
rect 153 475 213 497
rect 339 475 399 497
rect 429 475 491 497
rect 521 475 583 497
rect 613 475 675 497
rect 705 475 765 497
rect 891 475 951 497
rect 981 475 1043 497
rect 1073 475 1133 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 351 69 385 103
rect 443 69 477 103
rect 535 69 569 103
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
rect 903 441 937 475
rect 995 441 1029 475
rect 1087 441 1121 475
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 123 131 153 211
rect 399 131 429 223
rect 491 131 521 211
rect 583 131 613 291
rect 675 131 705 279
rect 951 131 981 211
rect 1043 131 1073 223
rect 105 211 171 221
rect 289 211 355 221
rect 473 211 539 221
rect 933 211 999 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 355 223
rect 473 221 489 255
rect 523 221 539 255
rect 933 221 949 255
rect 983 221 999 223
rect 339 223 429 253
rect 983 223 1073 253
rect 339 253 355 255
rect 983 253 999 255
rect 1043 253 1073 413
rect 105 255 171 265
rect 289 255 355 265
rect 473 255 539 265
rect 933 255 999 265
rect 123 265 153 413
rect 951 265 981 413
rect 657 279 723 289
rect 657 289 673 291
rect 707 289 723 323
rect 583 291 673 321
rect 289 313 355 323
rect 473 313 539 323
rect 583 321 613 413
rect 657 321 673 323
rect 289 323 305 357
rect 339 323 355 325
rect 473 323 489 357
rect 523 323 539 357
rect 657 323 723 333
rect 339 325 429 355
rect 675 333 705 413
rect 339 355 355 357
rect 399 355 429 413
rect 289 357 355 367
rect 473 357 539 367
rect 491 367 521 413
rect 123 497 153 523
rect 399 497 429 523
rect 491 497 521 523
rect 583 497 613 523
rect 675 497 705 523
rect 951 497 981 523
rect 1043 497 1073 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 489 221 523 255
rect 949 221 983 255
rect 673 289 707 323
rect 305 323 339 357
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
rect 1167 -17 1196 17
rect 75 17 109 69
rect 627 17 661 69
rect 995 17 1029 69
rect 167 53 201 69
rect 351 53 385 69
rect 443 53 477 69
rect 535 53 569 69
rect 719 53 753 69
rect 903 53 937 69
rect 1087 53 1121 69
rect 75 103 109 119
rect 351 103 385 153
rect 443 103 477 153
rect 535 103 569 119
rect 627 103 661 119
rect 719 103 753 153
rect 995 103 1029 119
rect 293 153 385 187
rect 443 153 661 187
rect 753 153 799 187
rect 627 187 661 221
rect 105 221 121 255
rect 155 221 305 255
rect 339 221 351 255
rect 473 221 489 255
rect 523 221 535 255
rect 661 221 949 255
rect 983 221 999 255
rect 477 289 523 323
rect 657 289 673 323
rect 707 289 903 323
rect 259 323 305 357
rect 339 323 385 357
rect 443 323 489 357
rect 523 323 569 357
rect 903 323 937 441
rect 201 357 339 391
rect 1041 357 1087 391
rect 167 391 201 441
rect 1087 391 1121 441
rect 75 425 109 441
rect 535 425 569 441
rect 627 425 661 441
rect 995 425 1029 441
rect 75 475 109 527
rect 167 475 201 491
rect 351 475 385 491
rect 443 475 477 491
rect 535 475 569 491
rect 627 475 661 527
rect 719 475 753 491
rect 903 475 937 491
rect 995 475 1029 527
rect 1087 475 1121 491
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
rect 1167 527 1196 561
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
rect 167 85 201 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 259 153 293 187
rect 719 153 753 187
rect 351 221 385 255
rect 535 221 569 255
rect 627 221 661 255
rect 443 289 477 323
rect 903 289 937 323
rect 167 357 201 391
rect 1087 357 1121 391
rect 351 425 385 459
rect 443 425 477 459
rect 719 425 753 459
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
<< metal1 >>
rect 0 -48 1196 -17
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
rect 1167 -17 1196 17
rect 0 17 1196 48
rect 155 79 216 85
rect 891 79 949 85
rect 1075 79 1133 85
rect 155 85 167 119
rect 201 85 216 88
rect 891 85 903 119
rect 937 85 949 119
rect 1075 85 1087 119
rect 1121 85 1133 119
rect 201 88 566 116
rect 201 116 216 119
rect 538 116 566 215
rect 155 119 216 125
rect 891 119 949 125
rect 1075 119 1133 125
rect 170 125 198 351
rect 906 125 934 283
rect 1090 125 1118 351
rect 247 147 305 153
rect 707 147 765 153
rect 247 153 259 187
rect 293 153 305 187
rect 707 153 719 187
rect 753 153 765 187
rect 247 187 305 193
rect 707 187 765 193
rect 262 193 290 428
rect 722 193 750 419
rect 339 215 400 221
rect 523 215 581 221
rect 615 215 673 221
rect 339 221 351 255
rect 385 221 400 224
rect 523 221 535 255
rect 569 221 581 255
rect 615 221 627 255
rect 661 221 673 255
rect 385 224 474 252
rect 385 252 400 255
rect 446 252 474 283
rect 339 255 400 261
rect 523 255 581 261
rect 615 255 673 261
rect 630 261 658 428
rect 431 283 489 289
rect 891 283 949 289
rect 431 289 443 323
rect 477 289 489 323
rect 891 289 903 323
rect 937 289 949 323
rect 431 323 489 329
rect 891 323 949 329
rect 155 351 213 357
rect 1075 351 1133 357
rect 155 357 167 391
rect 201 357 213 391
rect 1075 357 1087 391
rect 1121 357 1133 391
rect 155 391 213 397
rect 1075 391 1133 397
rect 336 419 397 425
rect 431 419 492 425
rect 707 419 765 425
rect 336 425 351 428
rect 385 425 397 459
rect 431 425 443 459
rect 477 425 492 428
rect 707 425 719 459
rect 753 425 765 459
rect 262 428 351 456
rect 477 428 658 456
rect 336 456 351 459
rect 477 456 492 459
rect 336 459 397 465
rect 431 459 492 465
rect 707 459 765 465
rect 0 496 1196 527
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
rect 1167 527 1196 561
rect 0 561 1196 592
<< labels >>
flabel locali s 305 153 339 187 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 1196 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 1196 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 765 153 799 187 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
flabel locali s 1041 357 1075 391 0 FreeSans 340 0 0 0 Q_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 388 1196 582
string MASKHINTS_HVTP 0 250 1196 544
string MASKHINTS_NPC 0 195 1196 377
string MASKHINTS_STDCELL 0 0 1196 544
string generator omtix place
<< end >>
