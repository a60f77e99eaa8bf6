#!/usr/bin/env python3
# Slot window bench generator: writes benches/blocks/rx_deserialiser_window.sp

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent

parser = argparse.ArgumentParser()
parser.add_argument('--out', default=str(HERE.parent / 'rx_deserialiser_window.sp'))
parser.add_argument('--first', type=int, default=-450, help='first data clock offset, ps')
parser.add_argument('--last', type=int, default=450, help='last data clock offset, ps')
parser.add_argument('--step', type=int, default=50, help='offset step, ps')
args = parser.parse_args()

# Decision n of the even error slicer is taken at T0 + n periods and that of the odd one half a
# period later. Times are in ps, and each offset holds for two decisions of each slicer.
T0 = 2000
PERIOD = 1000
PER_POINT = 2
LEAD = 4
CLOCK_EDGE = 66.7
DATA_EDGE = 50

# The SR latch outputs change 450 ps after the clock edge at even decisions and 100 ps after it
# at odd ones. The even slicers send 1 at even decisions and 0 at odd ones, the odd slicers the
# opposite, so at every offset each late decision follows an opposite one (its setup) and is
# followed by an early opposite one (its hold), of one sign in the even deserialisers and of
# the other in the odd ones.
LATE_DELAY = 450
EARLY_DELAY = 100

# The tail holds the last offset and sends a marker, which the error words are matched against
# to find which decisions each sampled word holds.
MARKER = [1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0]

offsets = list(range(args.first, args.last + 1, args.step))
sweep_end = LEAD + PER_POINT * len(offsets)
decisions = sweep_end + len(MARKER)
stop_ns = (T0 + decisions * PERIOD) / 1000


def offset_of(n):
    point = min(max((n - LEAD) // PER_POINT, 0), len(offsets) - 1)
    return offsets[point]


def delay_of(n):
    return LATE_DELAY if n % 2 == 0 else EARLY_DELAY


def bit_of(n, odd):
    if n >= sweep_end:
        return MARKER[n - sweep_end] ^ odd
    return (n + 1 + odd) % 2


def pwl(points):
    text = ['%.1fp %s' % (round(t, 1), v) for t, v in points]
    return '\n'.join(('+ ' if i else '') + ' '.join(text[i:i + 8]) for i in range(0, len(text), 8))


def fixed_clock(phase):
    # 50 % points at T0 + phase + n periods rising, and half a period later falling
    return '0 {vdd} %.2fp %.1fp %.1fp %.1fp %dp' % (T0 + phase - CLOCK_EDGE / 2, CLOCK_EDGE, CLOCK_EDGE,
                                                    PERIOD / 2 - CLOCK_EDGE, PERIOD)


def shifted_clock(phase):
    points = [(0, '0')]
    for n in range(decisions):
        rise = T0 + phase + n * PERIOD + offset_of(n)
        fall = rise + PERIOD / 2
        points += [(rise - CLOCK_EDGE / 2, '0'), (rise + CLOCK_EDGE / 2, '{vdd}'),
                   (fall - CLOCK_EDGE / 2, '{vdd}'), (fall + CLOCK_EDGE / 2, '0')]
    return pwl(points)


def slicer_output(phase, odd, shifted):
    level = lambda b: '{vdd}' if b else '0'
    previous = bit_of(0, odd) ^ 1
    points = [(0, level(previous))]
    for n in range(decisions):
        bit = bit_of(n, odd)
        if bit != previous:
            t = T0 + phase + n * PERIOD + (offset_of(n) if shifted else 0) + delay_of(n)
            points += [(t - DATA_EDGE / 2, level(previous)), (t + DATA_EDGE / 2, level(bit))]
        previous = bit
    return pwl(points)


PARITIES = (('e', 0, 0), ('o', PERIOD // 2, 1))
SELECTS = (('late', 'hi'), ('early', 'lo'))
DATA = ['d%s_%s' % (p, s) for p, _, _ in PARITIES for s, _ in SELECTS]
ALL = DATA + ['ee', 'eo']
QNODES = ['q%s_%d' % (inst, j) for inst in ALL for j in range(4)]

lines = []
for parity, phase, odd in PARITIES:
    lines.append('vse%s se%s_src 0 pwl(%s)' % (parity, parity, slicer_output(phase, odd, False)))
    lines.append('vsd%s sd%s_src 0 pwl(%s)' % (parity, parity, slicer_output(phase, odd, True)))
for parity, _, _ in PARITIES:
    for select, _ in SELECTS:
        lines.append('rsd%s_%s sd%s_src sd%s_%s 2k' % (parity, select, parity, parity, select))
        lines.append('xwsd%s_%s sd%s_%s 0 cparasitic c=3f' % (parity, select, parity, select))
    lines.append('rse%s se%s_src se%s 2k' % (parity, parity, parity))
    lines.append('xwse%s se%s 0 cparasitic c=3f' % (parity, parity))
sources = '\n'.join(lines)

lines = []
for parity, _, _ in PARITIES:
    for select, level in SELECTS:
        inst = 'd%s_%s' % (parity, select)
        lines.append('x%s sd%s_%s ck_d%s ck_e%s %s r500 r500b r250 r250b %s vddx 0 rx_deserialiser'
                     % (inst, parity, select, parity, parity, level, ' '.join('q%s_%d' % (inst, j) for j in range(4))))
    lines.append('xe%s se%s ck_e%s ck_e%s hi r500 r500b r250 r250b %s vddx 0 rx_deserialiser'
                 % (parity, parity, parity, parity, ' '.join('qe%s_%d' % (parity, j) for j in range(4))))
deserialisers = '\n'.join(lines)
loads = '\n'.join('xw%s %s 0 cparasitic c=15f' % (q, q) for q in QNODES)

# Read every q at each rising rclk_250. Bit 4w + j of bits_X is q_j of deserialiser X at sample w.
read = ['let bits_%s = vector(4 * nsamples) * 0' % inst for inst in ALL]
read += ['let word = 0', 'while word lt nsamples', '  let index = floor((t_first + 4n * word) / dt + 0.5)']
read += ['  let bits_%s[4 * word + %d] = q%s_%d[index] gt vh' % (inst, j, inst, j) for inst in ALL for j in range(4)]
read += ['  let word = word + 1', 'end']
read = '\n'.join(read)

# Bit b of the samples holds decision b + shift, q0 being the oldest of each word.
locate = []
for parity, _, _ in PARITIES:
    locate.append('''let shift_%(p)s = -1000
let matches = 0
let shift = -24
while shift le 8
  let ok = 1
  let low_seen = 100000
  let high_seen = -1
  let bit = 0
  while bit lt 4 * nsamples
    let decision = bit + shift
    if decision ge @LEAD@
      if decision lt @DECISIONS@
        let ok = ok * (bits_e%(p)s[bit] eq sent_%(p)s[decision])
        let low_seen = decision * (decision lt low_seen) + low_seen * (decision ge low_seen)
        let high_seen = decision * (decision gt high_seen) + high_seen * (decision le high_seen)
      end
    end
    let bit = bit + 1
  end
  let ok = ok * (low_seen le @LEAD@ + 3) * (high_seen ge @SWEEP_END@ + 2)
  if ok eq 1
    let shift_%(p)s = shift
    let matches = matches + 1
  end
  let shift = shift + 1
end
if matches eq 1
  echo "e%(p)s: sampled bit b holds decision b + shift, shift = $&shift_%(p)s"
else
  echo "e%(p)s: the error words fit the sent decisions at $&matches shifts"
  let failures = failures + 1
end''' % {'p': parity})
locate = '\n'.join(locate)

compare = []
for inst in DATA:
    compare.append('''let fail_%(i)s = vector(npoints) * 0
let seen_%(i)s = vector(npoints) * 0
let bit = 0
while bit lt 4 * nsamples
  let pt = floor((bit + shift_%(p)s - @LEAD@) / @PER@)
  if pt ge 0
    if pt lt npoints
      let fail_%(i)s[pt] = fail_%(i)s[pt] + (bits_%(i)s[bit] ne bits_e%(p)s[bit])
      let seen_%(i)s[pt] = seen_%(i)s[pt] + 1
    end
  end
  let bit = bit + 1
end
let unread = seen_%(i)s ne @PER@
let fail_%(i)s = fail_%(i)s + unread
let unseen = mean(unread) * length(unread)
if unseen gt 0
  echo "%(i)s: $&unseen offsets were not read in full and count as failing"
  let failures = failures + 1
end''' % {'i': inst, 'p': inst[1]})
compare = '\n'.join(compare)

windows = []
for parity, _, _ in PARITIES:
    windows.append('let fail_d%(p)s_select = fail_d%(p)s_late * (offsets ge 0) + fail_d%(p)s_early * (offsets lt 0)'
                   % {'p': parity})
    for label in ('d%s_late' % parity, 'd%s_early' % parity, 'd%s_select' % parity):
        windows.append('''let best = 0
let low = 0
let high = 0
let run = 0
let p = 0
while p lt npoints
  if fail_%(l)s[p] eq 0
    let run = run + 1
    if run gt best
      let best = run
      let high = offsets[p]
      let low = offsets[p] - (run - 1) * @STEP@
    end
  else
    let run = 0
  end
  let p = p + 1
end
if best eq 0
  echo "window_%(l)s_ps: no offset clean"
else
  echo "window_%(l)s_ps = $&low $&high"
end''' % {'l': label})
windows.append('let select_failures = mean(fail_de_select + fail_do_select) * npoints')
windows = '\n'.join(windows)

deck = '''* rx_deserialiser slot window against the data clock offset
* Generated by benches/blocks/gen/rx_deserialiser_window.py; edit the generator, not this deck.
vddx vddx 0 {vdd}
vddd vddd 0 {vdd}
vddlog vddlog 0 {vdd}

* Ideal buffered clocks: sources with 40 ps 20-80 % edges drive the clock nets directly, so the
* offset between ck_de and ck_ee is exactly the one stepped here, @FIRST@ to @LAST@ ps in @STEP@ ps
* steps of @PER@ ns each. The tree's own edges and skew are left out.
vck_ee ck_ee 0 pulse(@CK_E@)
vck_eo ck_eo 0 pulse(@CK_O@)
vck_div ck_div 0 pulse(@CK_E@)
vck_de ck_de 0 pwl(@CK_DE@)
vck_do ck_do 0 pwl(@CK_DO@)

* divider from a known state, 20 um to the deserialisers, rclk_250 and rclk_125 100 um on
xdiv ck_div r500 r500b r250 r250b r125 vddd 0 rx_clock_divider
.ic v(xdiv.xt1.m)=0 v(xdiv.s1)=0 v(xdiv.xt2.m)=0 v(xdiv.s2)=0 v(xdiv.xt3.m)=0 v(xdiv.s3)=0
xw500 r500 0 cparasitic c=3f
xw500b r500b 0 cparasitic c=3f
xw250 r250 0 cparasitic c=15f
xw250b r250b 0 cparasitic c=3f
xw125 r125 0 cparasitic c=15f

* Each source stands for a slicer's SR latch and drives its deserialisers through 2 kohm and
* 20 um of wire. The data slicers' sources follow their shifted clocks.
@SOURCES@

* select levels
xtie_hi hi vddlog 0 sg13g2_tiehi
xtie_lo lo vddlog 0 sg13g2_tielo

* Each data slicer feeds two deserialisers, one with late high and one with late low, so one
* run gives both windows. The error deserialisers take their own clock as reference.
@DESERIALISERS@

* each q: 100 um of route; the logic's input is left out to keep the run short
@LOADS@

.control
set num_threads=1
save v(r250) v(vddx) @SAVES@
tran 10p @STOP@n 0 20p

* resample on a fixed grid and find the first rising rclk_250 after 6 ns
linearize v(r250) v(vddx) @SAVES@
let vh = 0.5 * vddx[0]
let dt = time[1] - time[0]
meas tran t_first when v(r250)=$&vh rise=1 td=6n
let nsamples = floor((@STOP@n - 0.1n - t_first) / 4n) + 1
echo "reading $&nsamples words at rising rclk_250 from $&t_first s"

* read every q at each rising rclk_250
@READ@

* find which decisions each error word holds, from the marker in the tail
let failures = 0
compose sent_e values @SENT_E@
compose sent_o values @SENT_O@
@LOCATE@

* count the data decisions that differ from the error decision of the same slot
let npoints = @NPOINTS@
let offsets = @FIRST@ + @STEP@ * vector(npoints)
@COMPARE@

* print each offset
echo "offset_ps   de_late de_early do_late do_early   (decisions off the error slot, of @PER@ each)"
let p = 0
while p lt npoints
  let o = offsets[p]
  let f1 = fail_de_late[p]
  let f2 = fail_de_early[p]
  let f3 = fail_do_late[p]
  let f4 = fail_do_early[p]
  echo "$&o   $&f1 $&f2 $&f3 $&f4"
  let p = p + 1
end

* report the longest clean run of offsets for each select, then with late high from offset 0 up
@WINDOWS@
echo "select_failures = $&select_failures"
echo "check_failures = $&failures"
quit
.endc
.end
'''

saves = ' '.join('v(%s)' % q for q in QNODES)
replacements = {
    '@CK_E@': fixed_clock(0), '@CK_O@': fixed_clock(PERIOD // 2),
    '@CK_DE@': shifted_clock(0), '@CK_DO@': shifted_clock(PERIOD // 2),
    '@SOURCES@': sources, '@DESERIALISERS@': deserialisers, '@LOADS@': loads, '@SAVES@': saves,
    '@READ@': read, '@LOCATE@': locate, '@COMPARE@': compare, '@WINDOWS@': windows,
    '@SENT_E@': ' '.join(str(bit_of(n, 0)) for n in range(decisions)),
    '@SENT_O@': ' '.join(str(bit_of(n, 1)) for n in range(decisions)),
    '@NPOINTS@': str(len(offsets)),
    '@STOP@': '%g' % stop_ns, '@LEAD@': str(LEAD), '@PER@': str(PER_POINT), '@DECISIONS@': str(decisions), '@SWEEP_END@': str(sweep_end),
    '@FIRST@': str(args.first), '@LAST@': str(args.last), '@STEP@': str(args.step),
}
for key, value in replacements.items():
    deck = deck.replace(key, value)
Path(args.out).write_text(deck)
print('wrote %s: %d offsets, %d decisions a slicer, %g ns' % (args.out, len(offsets), decisions, stop_ns))
