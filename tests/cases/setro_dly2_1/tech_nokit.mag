magic
tech nokit
timestamp 0
<< nwell >>
rect -24 175 360 417
<< nmos >>
rect 46 50 59 80
rect 97 50 123 80
rect 212 50 238 80
rect 276 50 289 105
<< pmos >>
rect 46 278 59 320
rect 97 270 123 320
rect 212 264 238 320
rect 276 236 289 320
<< ndiff >>
rect 251 80 276 105
rect 12 73 46 80
rect 12 57 19 73
rect 35 57 46 73
rect 12 50 46 57
rect 59 73 97 80
rect 59 57 70 73
rect 86 57 97 73
rect 59 50 97 57
rect 123 73 157 80
rect 123 57 134 73
rect 150 57 157 73
rect 123 50 157 57
rect 178 73 212 80
rect 178 57 185 73
rect 201 57 212 73
rect 178 50 212 57
rect 238 73 276 80
rect 238 57 249 73
rect 265 57 276 73
rect 238 50 276 57
rect 289 73 323 105
rect 289 57 300 73
rect 316 57 323 73
rect 289 50 323 57
<< pdiff >>
rect 12 307 46 320
rect 12 291 19 307
rect 35 291 46 307
rect 12 278 46 291
rect 59 307 97 320
rect 59 291 70 307
rect 86 291 97 307
rect 59 278 97 291
rect 72 270 97 278
rect 123 307 157 320
rect 123 291 134 307
rect 150 291 157 307
rect 123 270 157 291
rect 178 307 212 320
rect 178 291 185 307
rect 201 291 212 307
rect 178 264 212 291
rect 238 307 276 320
rect 238 291 249 307
rect 265 291 276 307
rect 238 264 276 291
rect 251 236 276 264
rect 289 307 323 320
rect 289 291 300 307
rect 316 291 323 307
rect 289 266 323 291
rect 289 250 300 266
rect 316 250 323 266
rect 289 236 323 250
<< ndiffc >>
rect 19 57 35 73
rect 70 57 86 73
rect 134 57 150 73
rect 185 57 201 73
rect 249 57 265 73
rect 300 57 316 73
<< pdiffc >>
rect 19 291 35 307
rect 70 291 86 307
rect 134 291 150 307
rect 185 291 201 307
rect 249 291 265 307
rect 300 291 316 307
rect 300 250 316 266
<< psubdiff >>
rect 0 8 336 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 336 8
rect 0 -15 336 -8
<< nsubdiff >>
rect 0 386 336 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 336 386
rect 0 363 336 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
<< poly >>
rect 46 320 59 338
rect 97 320 123 338
rect 212 320 238 338
rect 276 320 289 338
rect 46 160 59 278
rect 97 224 123 270
rect 93 217 123 224
rect 93 201 100 217
rect 116 201 123 217
rect 93 194 123 201
rect 46 153 76 160
rect 46 137 53 153
rect 69 137 76 153
rect 46 130 76 137
rect 46 80 59 130
rect 97 80 123 194
rect 212 178 238 264
rect 207 171 238 178
rect 207 155 214 171
rect 230 155 238 171
rect 207 148 238 155
rect 212 80 238 148
rect 276 144 289 236
rect 259 137 289 144
rect 259 121 266 137
rect 282 121 289 137
rect 259 114 289 121
rect 276 105 289 114
rect 46 32 59 50
rect 97 32 123 50
rect 212 32 238 50
rect 276 32 289 50
<< polycont >>
rect 100 201 116 217
rect 53 137 69 153
rect 214 155 230 171
rect 266 121 282 137
<< metal1 >>
rect 0 386 336 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 336 386
rect 0 356 336 370
rect 19 307 35 312
rect 19 222 35 291
rect 70 307 86 356
rect 70 286 86 291
rect 134 307 150 312
rect 19 217 116 222
rect 19 201 100 217
rect 19 196 116 201
rect 19 73 35 196
rect 134 171 150 291
rect 185 307 201 312
rect 185 205 201 291
rect 249 307 265 356
rect 249 286 265 291
rect 300 307 322 312
rect 316 291 322 307
rect 300 266 322 291
rect 316 250 322 266
rect 185 189 282 205
rect 53 153 81 170
rect 69 137 81 153
rect 53 120 81 137
rect 134 155 214 171
rect 230 155 235 171
rect 19 52 35 57
rect 70 73 86 78
rect 70 22 86 57
rect 134 73 150 155
rect 266 137 282 189
rect 134 52 150 57
rect 185 121 266 137
rect 185 116 282 121
rect 185 73 201 116
rect 185 52 201 57
rect 249 73 265 78
rect 249 22 265 57
rect 300 73 322 250
rect 316 57 322 73
rect 300 52 322 57
rect 0 8 336 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 336 8
rect 0 -22 336 -8
<< labels >>
flabel metal1 53 120 81 170 0 FreeSans 0 0 0 0 A
port 1 nsew signal input
flabel metal1 300 52 322 312 0 FreeSans 0 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 356 336 400 0 FreeSans 0 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 336 22 0 FreeSans 0 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 336 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 343 360 -7 -18 343 18
<< end >>
