Records of the model bench's khub_gm deck at tt, captured from `signoff sim signoff/khub.toml model --corner tt` on the extracted core. From them the bench fitted gm0 = 138.427 nS, alpha2 = -2.50845 /V^2, gout = 2.92164 nS, cin = 2378.46 fF, cout = 1077.17 fF, tau = 10.165 us, vdfit = 280 mV and vdknee = 126.7 mV.
