* code decoder: the voltage on node code sets d0..d5 through 50 ohm sources
bd0 d0s 0 v = v(aux) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1s 0 v = v(aux) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2s 0 v = v(aux) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3s 0 v = v(aux) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4s 0 v = v(aux) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5s 0 v = v(aux) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
