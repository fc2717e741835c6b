* Trim code 32 (the middle code) from 50 ohm

vlow low_src 0 0
rc0 low_src code0 50
rc1 low_src code1 50
rc2 low_src code2 50
rc3 low_src code3 50
rc4 low_src code4 50
rc5 high_src code5 50
