magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 1104 261
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 491 47 521 177
rect 583 47 613 177
rect 859 47 889 177
rect 951 47 981 177
<< scpmoshvt >>
rect 491 303 521 497
rect 583 303 613 497
rect 675 303 705 497
rect 767 303 797 497
rect 123 369 153 497
rect 215 369 245 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 305 69
rect 431 47 491 69
rect 521 47 583 69
rect 613 47 673 69
rect 799 47 859 69
rect 889 47 951 69
rect 981 47 1041 69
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
rect 937 69 951 103
rect 981 69 995 103
rect 1029 69 1041 103
rect 63 103 123 131
rect 153 103 215 131
rect 245 103 305 131
rect 431 103 491 177
rect 521 103 583 177
rect 613 103 673 177
rect 799 103 859 177
rect 889 103 951 177
rect 981 103 1041 177
<< pdiff >>
rect 431 303 491 441
rect 521 303 583 441
rect 613 303 675 441
rect 705 303 767 441
rect 797 303 857 441
rect 63 369 123 441
rect 153 369 215 441
rect 245 369 305 441
rect 63 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 215 475
rect 245 441 259 475
rect 293 441 305 475
rect 431 441 443 475
rect 477 441 491 475
rect 521 441 535 475
rect 569 441 583 475
rect 613 441 627 475
rect 661 441 675 475
rect 705 441 719 475
rect 753 441 767 475
rect 797 441 811 475
rect 845 441 857 475
rect 63 475 123 497
rect 153 475 215 497
rect 245 475 305 497
rect 431 475 491 497
rect 521 475 583 497
rect 613 475 675 497
rect 705 475 767 497
rect 797 475 857 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 443 69 477 103
rect 535 69 569 103
rect 627 69 661 103
rect 811 69 845 103
rect 903 69 937 103
rect 995 69 1029 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 259 441 293 475
rect 443 441 477 475
rect 535 441 569 475
rect 627 441 661 475
rect 719 441 753 475
rect 811 441 845 475
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 491 21 521 47
rect 583 21 613 47
rect 859 21 889 47
rect 951 21 981 47
rect 123 131 153 211
rect 215 131 245 223
rect 491 177 521 211
rect 583 177 613 223
rect 859 177 889 223
rect 951 177 981 211
rect 105 211 171 221
rect 289 211 355 221
rect 473 211 539 221
rect 749 211 815 221
rect 933 211 999 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 223
rect 339 221 355 255
rect 473 221 489 255
rect 523 221 539 223
rect 749 221 765 223
rect 799 221 815 255
rect 933 221 949 223
rect 983 221 999 255
rect 215 223 305 253
rect 523 223 613 253
rect 675 223 765 253
rect 859 223 949 253
rect 215 253 245 369
rect 289 253 305 255
rect 523 253 539 255
rect 583 253 613 303
rect 675 253 705 303
rect 749 253 765 255
rect 933 253 949 255
rect 105 255 171 265
rect 289 255 355 265
rect 473 255 539 265
rect 749 255 815 265
rect 933 255 999 265
rect 123 265 153 369
rect 491 265 521 303
rect 767 265 797 303
rect 123 497 153 523
rect 215 497 245 523
rect 491 497 521 523
rect 583 497 613 523
rect 675 497 705 523
rect 767 497 797 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 489 221 523 255
rect 765 221 799 255
rect 949 221 983 255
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
rect 1075 -17 1104 17
rect 167 17 201 69
rect 811 17 845 69
rect 995 17 1029 69
rect 75 53 109 69
rect 259 53 293 69
rect 443 53 477 69
rect 535 53 569 69
rect 627 53 661 69
rect 903 53 937 69
rect 167 103 201 119
rect 259 103 293 153
rect 535 103 569 153
rect 811 103 845 119
rect 903 103 937 153
rect 995 103 1029 119
rect 259 153 477 187
rect 535 153 937 187
rect 443 187 477 221
rect 105 221 121 255
rect 155 221 201 255
rect 289 221 305 255
rect 339 221 355 255
rect 443 221 489 255
rect 523 221 539 255
rect 753 221 765 255
rect 799 221 815 255
rect 937 221 949 255
rect 983 221 999 255
rect 167 255 201 289
rect 443 255 477 289
rect 627 255 661 289
rect 167 289 213 323
rect 351 289 477 323
rect 535 289 661 323
rect 351 323 385 357
rect 535 323 569 441
rect 259 357 385 391
rect 259 391 293 441
rect 167 425 201 441
rect 719 425 753 441
rect 75 475 109 491
rect 167 475 201 527
rect 259 475 293 491
rect 443 475 477 491
rect 535 475 569 491
rect 627 475 661 491
rect 719 475 753 527
rect 811 475 845 491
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
rect 1075 527 1104 561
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
rect 75 85 109 119
rect 443 85 477 119
rect 627 85 661 119
rect 627 221 661 255
rect 719 221 753 255
rect 903 221 937 255
rect 213 289 247 323
rect 75 425 109 459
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
<< metal1 >>
rect 0 -48 1104 -17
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
rect 1075 -17 1104 17
rect 0 17 1104 48
rect 63 79 121 85
rect 431 79 492 85
rect 612 79 673 85
rect 63 85 75 119
rect 109 85 121 119
rect 431 85 443 119
rect 477 85 492 88
rect 612 85 627 88
rect 661 85 673 119
rect 477 88 627 116
rect 477 116 492 119
rect 612 116 627 119
rect 63 119 121 125
rect 431 119 492 125
rect 612 119 673 125
rect 78 125 106 360
rect 630 125 658 215
rect 615 215 673 221
rect 707 215 765 221
rect 891 215 949 221
rect 615 221 627 255
rect 661 221 673 255
rect 707 221 719 255
rect 753 221 765 255
rect 891 221 903 255
rect 937 221 949 255
rect 615 255 673 261
rect 707 255 765 261
rect 891 255 949 261
rect 722 261 750 292
rect 906 261 934 360
rect 201 283 262 289
rect 201 289 213 323
rect 247 289 262 292
rect 247 292 750 320
rect 247 320 262 323
rect 201 323 262 329
rect 78 360 934 388
rect 78 388 106 419
rect 63 419 121 425
rect 431 419 492 425
rect 612 419 676 425
rect 796 419 857 425
rect 63 425 75 459
rect 109 425 121 459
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
rect 63 459 121 465
rect 431 459 492 465
rect 612 459 676 465
rect 796 459 857 465
rect 0 496 1104 527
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
rect 1075 527 1104 561
rect 0 561 1104 592
<< labels >>
flabel locali s 305 221 339 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 340 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 s 0 -48 1104 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 1104 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 581 289 615 323 0 FreeSans 340 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 278 1104 582
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NPC 0 195 1104 275
string MASKHINTS_STDCELL 0 0 1104 544
string generator omtix place
<< end >>
