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
rect 675 47 705 177
rect 767 47 797 177
<< scpmoshvt >>
rect 491 303 521 497
rect 583 303 613 497
rect 859 303 889 497
rect 951 303 981 497
rect 123 369 153 497
rect 215 369 245 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 305 69
rect 431 47 491 69
rect 521 47 583 69
rect 613 47 675 69
rect 705 47 767 69
rect 797 47 857 69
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
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 767 103
rect 797 69 811 103
rect 845 69 857 103
rect 63 103 123 131
rect 153 103 215 131
rect 245 103 305 131
rect 431 103 491 177
rect 521 103 583 177
rect 613 103 675 177
rect 705 103 767 177
rect 797 103 857 177
<< pdiff >>
rect 431 303 491 441
rect 521 303 583 441
rect 613 303 673 441
rect 799 303 859 441
rect 889 303 951 441
rect 981 303 1041 441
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
rect 661 441 673 475
rect 799 441 811 475
rect 845 441 859 475
rect 889 441 903 475
rect 937 441 951 475
rect 981 441 995 475
rect 1029 441 1041 475
rect 63 475 123 497
rect 153 475 215 497
rect 245 475 305 497
rect 431 475 491 497
rect 521 475 583 497
rect 613 475 673 497
rect 799 475 859 497
rect 889 475 951 497
rect 981 475 1041 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 443 69 477 103
rect 535 69 569 103
rect 627 69 661 103
rect 719 69 753 103
rect 811 69 845 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 259 441 293 475
rect 443 441 477 475
rect 535 441 569 475
rect 627 441 661 475
rect 811 441 845 475
rect 903 441 937 475
rect 995 441 1029 475
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 123 131 153 211
rect 215 131 245 223
rect 491 177 521 211
rect 583 177 613 223
rect 675 177 705 223
rect 767 177 797 211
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
rect 749 253 765 255
rect 859 253 889 303
rect 933 253 949 255
rect 105 255 171 265
rect 289 255 355 265
rect 473 255 539 265
rect 749 255 815 265
rect 933 255 999 265
rect 123 265 153 369
rect 491 265 521 303
rect 951 265 981 303
rect 123 497 153 523
rect 215 497 245 523
rect 491 497 521 523
rect 583 497 613 523
rect 859 497 889 523
rect 951 497 981 523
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
rect 719 17 753 69
rect 75 53 109 69
rect 259 53 293 69
rect 443 53 477 69
rect 535 53 569 69
rect 627 53 661 69
rect 811 53 845 69
rect 75 103 109 153
rect 167 103 201 119
rect 259 103 293 153
rect 535 103 569 153
rect 719 103 753 119
rect 109 153 155 187
rect 259 153 477 187
rect 535 153 661 187
rect 765 153 903 187
rect 937 153 1029 187
rect 443 187 477 221
rect 627 187 661 289
rect 903 187 937 221
rect 995 187 1029 221
rect 105 221 121 255
rect 155 221 167 255
rect 259 221 305 255
rect 339 221 385 255
rect 443 221 489 255
rect 523 221 539 255
rect 719 221 765 255
rect 799 221 811 255
rect 903 221 949 255
rect 983 221 1029 255
rect 443 255 477 357
rect 109 289 293 323
rect 581 289 661 323
rect 75 323 109 357
rect 581 323 615 357
rect 75 357 155 391
rect 259 357 477 391
rect 535 357 615 391
rect 75 391 109 441
rect 259 391 293 441
rect 535 391 569 441
rect 167 425 201 441
rect 811 425 845 441
rect 995 425 1029 441
rect 75 475 109 491
rect 167 475 201 527
rect 259 475 293 491
rect 443 475 477 491
rect 535 475 569 491
rect 627 475 661 491
rect 811 475 845 527
rect 903 475 937 491
rect 995 475 1029 527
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
rect 443 85 477 119
rect 627 85 661 119
rect 811 85 845 119
rect 75 153 109 187
rect 903 153 937 187
rect 167 221 201 255
rect 811 221 845 255
rect 75 289 109 323
rect 443 425 477 459
rect 627 425 661 459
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
rect 431 79 492 85
rect 612 79 676 85
rect 796 79 857 85
rect 431 85 443 119
rect 477 85 492 88
rect 612 85 627 88
rect 661 85 676 88
rect 796 85 811 88
rect 845 85 857 119
rect 477 88 627 116
rect 661 88 811 116
rect 477 116 492 119
rect 612 116 627 119
rect 661 116 676 119
rect 796 116 811 119
rect 431 119 492 125
rect 612 119 676 125
rect 796 119 857 125
rect 63 147 124 153
rect 891 147 949 153
rect 63 153 75 187
rect 109 153 124 156
rect 891 153 903 187
rect 937 153 949 187
rect 109 156 842 184
rect 109 184 124 187
rect 814 184 842 215
rect 63 187 124 193
rect 891 187 949 193
rect 78 193 106 283
rect 906 193 934 360
rect 155 215 213 221
rect 799 215 857 221
rect 155 221 167 255
rect 201 221 213 255
rect 799 221 811 255
rect 845 221 857 255
rect 155 255 213 261
rect 799 255 857 261
rect 170 261 198 360
rect 63 283 121 289
rect 63 289 75 323
rect 109 289 121 323
rect 63 323 121 329
rect 78 360 934 388
rect 431 419 492 425
rect 612 419 676 425
rect 888 419 949 425
rect 431 425 443 459
rect 477 425 492 428
rect 612 425 627 428
rect 661 425 676 428
rect 888 425 903 428
rect 937 425 949 459
rect 477 428 627 456
rect 661 428 903 456
rect 477 456 492 459
rect 612 456 627 459
rect 661 456 676 459
rect 888 456 903 459
rect 431 459 492 465
rect 612 459 676 465
rect 888 459 949 465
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
flabel locali s 949 221 983 255 0 FreeSans 340 0 0 0 TE_B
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
