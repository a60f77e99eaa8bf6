# make the slicer-like PWL patterns for the deserialiser bench
def prbs(taps, seed, n):
    s = seed
    out = []
    for _ in range(n):
        b = ((s >> (taps[0] - 1)) ^ (s >> (taps[1] - 1))) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7f
    return out

nbits = 132
data = prbs((7, 6), 0x7f, nbits)
err = prbs((7, 3), 0x2a, nbits)

def pwl(bits, t0):
    # bit k holds from t0 + k - 1 ns to t0 + k ns, 50 ps edges
    pts = ['0 %g' % (1.2 * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k - 1
            pts.append('%.3fn %g' % (t, 1.2 * bits[k - 1]))
            pts.append('%.3fn %g' % (t + 0.05, 1.2 * bits[k]))
    lines = []
    for i in range(0, len(pts), 8):
        lines.append(('+ ' if i else '') + ' '.join(pts[i:i + 8]))
    return '\n'.join(lines)

out = {}
# even slicers sample near 0.4 ns + n, so their inputs move at 0.9 ns + n
out['de'] = pwl(data[0::2], 0.9)
out['do'] = pwl(data[1::2], 1.4)
out['ee'] = pwl(err[0::2], 0.9)
out['eo'] = pwl(err[1::2], 1.4)
for k, v in out.items():
    print('*', k)
    print(v)
print('data', ' '.join(map(str, data)))
print('err', ' '.join(map(str, err)))
