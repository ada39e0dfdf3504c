# Held noise above the stretch row

The noise bench counts the kT/C of the hold and array capacitors once (78.8 uV at 27 C, 86.1 uV at 85 C) and adds the buffer's and bias's share of a track-mode .noise run at the array, at 0.3, 0.9 and 1.5 V. Before this work the extracted core gave 307, 275 and 356 uV held at tt, ss and ff against the 200 uV stretch row. The worst level was 0.3 V at every corner, with a buffer share of 297, 243 and 228 uV at 0.3, 0.9 and 1.5 V at tt.

## Cause

Split by element at tt and 0.3 V (schematic), the buffer's share came from the NMOS cascode of the output branch (xncr, 147 uV), the fold sources (137 and 132 uV), the top mirror (98 and 76 uV), the P pair (68 and 60 uV) and the beta multiplier's diodes through the bias lines (23 uV each). The fold sources' thermal noise was 2.1 times the P pair's at the input, although their gm is only 1.8 times larger.

The cascode's share does not fall with the loop. The Miller capacitors hold the cascode's source (cn) and out together above the unity-gain frequency, and the inner loop through the output stage forces the cascode's channel current to zero there, so its source carries its own channel noise divided by its gm. At out this noise is flat at about 10 to 12 nV/rtHz from 50 MHz to about 1 GHz, and the capacitance on cn adds to it by the ratio of that capacitance to the Miller capacitors. At out the spectra at 0.3 and 0.9 V are nearly the same. The array sees them through the DAC switch, whose NMOS is strongest at 0.3 V, so more of this band reaches the array there and 0.3 V is the worst level.

## Candidate design

The buffer and bias stay as they were, because the candidate below misses the offset row. It is kept in the branch history as the commit "Keep the bias lines unfiltered, because the filter held the bias start-up to 1.8 us, and record the noise attempts".

| block | change | reason |
|---|---|---|
| input stage | fold sources over 2.2 kohm of res_high_po (w = 2, l = 12.4), their diode over 20.5 kohm (w = 1, l = 62) | a resistor drop makes less noise current than the same drop spent on overdrive |
| input stage | xncr 30 / 0.3 (was 10 / 0.5) | more gm and less source capacitance, so less noise at cn |
| output stage | Miller capacitors 0.62 pF each (was 0.52 pF) | smaller ratio of the cn capacitance to the Miller capacitance, and less bandwidth |

A 100 kohm and 1 pF filter on pbias and nbias in the bias cell was built and dropped. On the extracted buffer it lowered the buffer share at 0.9 V at ff from 252 to 227 uV but the worst level (0.3 V) by only 1.5 uV, and it held the bias start-up to 1763 to 1784 ns at tt, ss and ff (1810 ns at ff, 1.89 V and 0 C) against the 1000 ns row. With the filter the DAC history figure at ff was 0.47 mV, against 0.40 mV without it.

The fold degeneration (about 0.1 V at tt) stays within the room that the P pair leaves at 0.2 V. Raising ncas with it, which a larger resistor needs, cut the P pair's gm at 0.2 V at ff from 0.208 to 0.158 mS, so ncas is unchanged.

## Results

Extracted buffer, bias from its schematic, buffer share at 0.3 / 0.9 / 1.5 V and held figure (worst level) in uV.

| corner | before | candidate |
|---|---|---|
| tt | 297 / 243 / 228, held 307 | 227 / 181 / 189, held 240 |
| ss | held 275 (not split) | 213 / 132 / 171, held 225 |
| ff | 345 / 334 / 266, held 356 | 258 / 251 / 223, held 272 |

Every other row held on the extracted candidate at tt, ss and ff, except offset.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| settling, worst supply and temperature end in parentheses (ns) | 80 | 68.9 (66.8) | 50.5 (70.3) | 33.8 (57.1) |
| dac_history (mV) | 0.5 | 0.40 | 0.02 | 0.40 |
| bias start-up, worst end in parentheses (ns) | 1000 | 282 (295) | 359 (359) | 223 (243) |
| sleep current (uA) | 5 | 1.45 | | 2.73 |
| offset, mean plus three sigma at 0.3 / 0.9 / 1.5 V, 30 seeds (mV) | 15 | 12.6 / 13.2 / 21.4 | | |

The gm, stability, psr and power rows were last run with the bias filter in place, where they held: ugb spread 5.2, 5.4 and 7.0%, buffer margin at least 74.3 deg and gm-loop margin at least 54.5 deg over the supply and temperature ends, bias loop at least 4.95 dB below unity, held ripple 3.41, 4.27 and 5.27 mVpp, power 1.41 mW at ff. The unity-gain bandwidth at 0.9 V fell to 22.3, 17.3 and 29.0 MHz with the larger Miller capacitors.

The offset seeds all land on the positive side: at 1.5 V the held error runs from 1.3 to 17.0 mV with a sigma of 3.69 mV (3.11 mV before), so a systematic offset of about 10 mV carries the miss. Most of it comes from the short output-branch cascode. In a scratch copy of the offset deck on the candidate's schematic, six seeds with xncr back at 10 / 0.5 moved the held error by about -6 mV at 1.5 V and -2.5 mV at 0.3 V, and shorting the fold resistors as well changed little more. At L = 0.3 the cascode's gm/gds is about 50 against 84, and it is no longer a copy of xncl, so the two fold branches sit at different drain voltages. A next attempt should keep xncl and xncr alike (both 30 / 0.3, or xncr at 10 / 0.5 with the noise it costs, 24 uV at tt and 0.3 V on the schematic) and rerun the offset bench first.

The noise row is missed as well. At tt and 0.3 V the buffer's share is now spread over the output branch's cascode (119 uV), the top mirror (84 and 68 uV), the fold sources (75 and 59 uV) with their resistors (45 and 44 uV) and the P pair (60 and 54 uV), so no single device holds the rest of the gap.

## Attempts

Each line is the bench at tt, ss and ff on the schematic, buffer share at 0.3 / 0.9 / 1.5 V in uV, against the schematic's own starting point of 305 / 248 / 229 (tt), 278 / 156 / 204 (ss) and 366 / 331 / 271 (ff). Resistors and capacitors named ideal were plain R and C elements in a scratch copy of the bench.

| attempt | tt | ss | ff | outcome |
|---|---|---|---|---|
| RC on pbias and nbias, 20 kohm and 1 pF, ideal | 303 / 239 / 226 | 272 / 153 / 202 | 364 / 332 / 267 | little at 0.3 V |
| RC on pbias and nbias, 100 kohm and 1 pF, ideal | 303 / 234 / 225 | 266 / 152 / 201 | 363 / 309 / 267 | built, then dropped for the start-up row |
| fold sources over 3 kohm with ncas raised, ideal | 277 / 194 / 174 | 244 / 128 / 180 | 339 / 283 / 246 | P pair gm at 0.2 V, ff, down by 24% |
| fold sources over 5 kohm with ncas raised, ideal | 273 / 198 / 209 | 241 / 125 / 181 | 389 / 319 / 313 | fold sources leave saturation |
| fold sources 20 / 10 on a 2 / 10 diode, ncas diode l = 12 | 262 / 205 / 212 | 242 / 140 / 191 | 332 / 288 / 295 | P pair in triode at 0.2 V, ff |
| fold sources over 2 kohm, ncas unchanged, ideal, with the 100 kohm RC, xncr 20 / 0.5 and 1 pF on each class-AB gate line | 265 / 202 / 200 | 238 / 128 / 178 | 301 / 258 / 236 | kept as res_high_po, without the class-AB capacitors |
| xncr 20 / 0.5 | 291 / 243 / 228 | 255 / 157 / 204 | 348 / 320 / 270 | small |
| xncr 4 / 0.5 | 364 / 271 / 242 | 324 / 159 / 219 | 433 / 371 / 283 | worse |
| 1.5 times the Miller capacitance | 276 / 225 / 202 | 253 / 144 / 180 | 329 / 299 / 236 | lower unity-gain frequency |
| 200 fF from gn to vss, on the 3 kohm fold case | 411 / 212 / 192 | | 415 / 332 / 278 | peaking |
| 300 fF from cn to vss, on the 3 kohm fold case | 330 / 203 / 184 | | 401 / 325 / 266 | worse |
| 5 kohm in series with the Miller capacitors, on the 3 kohm fold case | 611 / 366 / 324 | | 961 / 532 / 373 | worse |
| 200 fF across the cascode (gn to cn), on the 3 kohm fold case | 307 / 196 / 177 | | 350 / 285 / 247 | worse at 0.3 V |
| top mirror l = 3.34 | 303 / 288 / 299 | 266 / 183 / 264 | 367 / 356 / 349 | mirror pole |
| 1 pF on each class-AB gate line (vbp, vbn) | 300 / 246 / 228 | 276 / 156 / 204 | 344 / 321 / 268 | small |

With the fold degeneration, the bias RC and xncr 20 / 0.5 in place (270 / 203 / 200 at tt, 238 / 127 / 177 at ss, 318 / 267 / 239 at ff):

| attempt | tt | ss | ff | outcome |
|---|---|---|---|---|
| xncr 20 / 1 | 317 / 219 / 206 | | 383 / 300 / 245 | source capacitance |
| xncr 40 / 0.5 | 263 / 195 / 199 | | 308 / 266 / 237 | small |
| xncr 40 / 0.15 | 238 / 194 / 192 | | 272 / 261 / 235 | P pair gm at 0.2 V, ff, down by 13%, and gm/gds of 8.5 |
| xncr 30 / 0.25 | 247 / 196 / 197 | 220 / 127 / 175 | 286 / 268 / 236 | gate pads alternate sides at this length |
| xncr 30 / 0.3 | 249 / 196 / 198 | 221 / 127 / 176 | 290 / 251 / 237 | kept |
| fold current 69 uA (diode 2 / 4, 1.5 kohm) | 263 / 212 / 221 | 231 / 157 / 202 | 305 / 271 / 274 | worse at 0.9 and 1.5 V |
| top mirror over 2.2 kohm, with xncr 40 / 0.15 | 231 / 181 / 260 | 204 / 125 / 230 | 263 / 235 / 299 | mirror leaves saturation at 1.5 V |
| top mirror over 4.4 kohm, with xncr 40 / 0.15 | 226 / 178 / 732 | 200 / 140 / 675 | 256 / 229 / 896 | mirror in triode at 1.5 V |

With xncr 30 / 0.3 as well:

| attempt | tt | ss | ff | outcome |
|---|---|---|---|---|
| Miller capacitors 0.62 pF each | 234 / 185 / 185 | 209 / 122 / 165 | 271 / 234 / 220 | kept |
| Miller capacitors 0.73 pF each | 223 / 176 / 175 | 199 / 118 / 156 | 257 / 221 / 207 | unity-gain frequency 29% lower |
| P pair, replicas and monitor at twice their width, Miller capacitors 0.73 pF, xncr 30 / 0.25 | 220 / 170 / 164 | | 256 / 225 / 193 | little for the P pair |
| 1 pF on each class-AB gate line, xncr 30 / 0.25 | 245 / 195 / 197 | 219 / 127 / 175 | 276 / 262 / 235 | 10 uV at ff |

## Still open

The Miller capacitance is the one lever left that acts on every source at once. Raising it further needs more input-stage gm to keep the unity-gain frequency, which means a larger P tail with its replica, monitor and tail copies scaled with it. The cascode's noise at cn could be cut at its source with a regulated cascode, whose booster then adds its own input noise at cn.
