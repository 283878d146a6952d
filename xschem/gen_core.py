# types out xschem/virma_core.sch and xschem/virma_bias.sch from the device tables below
import os
import sys
def fet(kind, name, W, L, nf, d, g, s, b, why):
    return ('fet', kind, name, dict(W=W, L=L, nf=nf), dict(D=d, G=g, S=s, B=b), why)
def res(name, W, L, p, m, why, b='vss'):
    return ('res', 'res_high_po', name, dict(W=W, L=L), dict(P=p, M=m, B=b), why)
def poly(name, W, L, p, m, why):
    return ('poly', 'res_generic_po', name, dict(W=W, L=L), dict(P=p, M=m), why)
def cap(name, W, L, c0, c1, why):
    return ('cap', 'cap_mim_m3_1', name, dict(W=W, L=L), dict(c0=c0, c1=c1), why)
def dio(name, model, area, perim, a, k, why):
    return ('dio', model, name, dict(area=area, perim=perim), dict(d0=a, d1=k), why)

V = dict(lb=0.25, wb=240, nfb=48, wa=25, nfa=5, la=0.4, ru=7, rl=12, rref=5.4)
core = []
bias = []
# signal path
core += [fet('nfet_01v8', 'MB', V['wb'], V['lb'], V['nfb'], 'core_out', 'gb', 'rf_in', 'vss', 'gb: gm+gmb near 20 mS at 1 mA, 5 um fingers, L 0.25 for gds and 1/f')]
core += [res('RG', 1, 15, 'vgb', 'gb', 'Rg 5 k: Rg*Cdec 50 ns, noise share 0.006')]
core += [cap('CDEC', 70, 70, 'gb', 'vss', 'Cdec 10 pF, over 20x MB input C')]
core += [fet('nfet_01v8', 'MA', V['wa'], V['la'], V['nfa'], 'vdd', 'ga', 'core_out', 'core_out', 'ga near 4 mS at 10/24 of the stack: VGS for headroom, overdrive for IIP3, Cgs 50 fF')]
core += [cap('CC', 50, 50, 'rf_in', 'ga', 'Cc 5 pF, bottom plate on MA gate')]
core += [res('RA', 0.35, 13.5, 'vga', 'ga', 'RA 14 k: RA*Cc 70 ns')]
for i in range(6):
    core += [res('RS%d' % (i+1), 2, V['ru'], 'rf_in', 'vss', 'sink unit 1.3 k, six in parallel: 214 ohm for headroom at 1.62 V')]
# Series output resistor. The core's own node is almost lossless near 10 GHz,
# where the 250 fF load and the port reflect nearly all, so K of the drawn core
# fell to 0.8 at code 0. 16 ohm against the 637 ohm of the load at 1 GHz costs
# no gain in the band.
core += [poly('RO', 5, 1.65, 'core_out', 'rf_out', 'res_generic_po 16 ohm: damps rf_out near 10 GHz, 10 ps with the load')]
# MA's well junctions are in the assembly (virma_core_wells), sized from the drawn wells

# bleed from vdd to rf_out
# Seven degenerated pMOS units carry 14/24 of MB's current from vdd, so MA
# runs at a lower VGS. Their gate follows the DAC through the bleed replica
# in virma_bias and is held at vdd in power-down.
core += [res('RLF', 0.35, 20, 'vbl', 'blf', 'filter 20 k: tau 40 ns with CLF, replica noise down 28 dB at 100 MHz')]
core += [cap('CLF', 31, 31, 'blf', 'vdd', 'filter 2 pF to vdd, holds VSG')]
# The units share one source node, so the seven resistors act as one 310 ohm
# degeneration.
for i in range(7):
    core += [fet('pfet_01v8', 'MPL%d' % (i+1), 12, 0.25, 3, 'core_out', 'blf', 'sl', 'vdd', 'bleed unit at 2 Idac, short for VSG at 1.62 V, narrow for rf_out C')]
    core += [res('RL%d' % (i+1), 2, V['rl'], 'vdd', 'sl', 'degeneration unit 2.2 k: 0.22 V at tt, quieter than the bare pMOS')]

# gate bias replicas from vbn
# Four times Idac in each replica, so that Cdec and Cc charge within the
# search's bias wait after power-down.
for i in range(16):
    bias += [fet('nfet_01v8', 'MNB%d' % (i+1), 4, 0.5, 1, 'pbias', 'vbn', 'vss', 'vss', 'master unit, 16 for 4 Idac')]
bias += [fet('pfet_01v8', 'MPB0', 320, 0.5, 64, 'pbias', 'pbias', 'vdd', 'vdd', 'W 320: weak inversion at 4 Idac, low Vdsat for vga')]
bias += [fet('pfet_01v8', 'MPB1', 320, 0.5, 64, 'vgb', 'pbias', 'vdd', 'vdd', 'matches MPB0: 4 Idac into MB replica, charges Cdec')]
bias += [fet('pfet_01v8', 'MPB2', 320, 0.5, 64, 'vga', 'pbias', 'vdd', 'vdd', 'matches MPB0: saturated under vdd, charges Cc')]
# The replicas of drawn devices are written finger by finger, as the drawn
# devices extract. The kit model gives a one-finger device 6.5 % less current
# than a finger of a multi-finger device at the same bias, which the trim
# cannot see in the gate bias path.
for i in range(8):
    bias += [fet('nfet_01v8', 'MBR%d' % (i+1), 5, V['lb'], 1, 'vgb', 'vgb', 'sbr', 'vss', 'MB/6 at 4 Idac, one finger of MB')]
bias += [res('RBR1', 2, V['ru'], 'sbr', 'vss', 'sink unit: 6x RS')]
for i in range(2):
    bias += [fet('nfet_01v8', 'MAR%d' % (i+1), 5, V['la'], 1, 'vga', 'vga', 'sar', 'sar', 'MA x 2/5 at 4 Idac: MA density at 10 Idac, one finger of MA, own p-well')]
# rf_out at 4/3 rf_in or at the MF floor, whichever is higher
bias += [res('RAR1', 2, V['ru'], 'sar', 'sar1', 'sink unit')]
bias += [res('RAR2', 2, V['ru'], 'sar1', 'vss', 'sink unit')]
bias += [res('RAR3', 2, V['ru'], 'sar1', 'vss', 'sink unit')]
bias += [res('RAR4', 2, V['ru'], 'sar1', 'vss', 'sink unit')]
bias += [fet('nfet_01v8', 'MF', 600, V['lb'], 120, 'vdd', 'vgb', 'sar', 'vss', 'vgb less a weak-inversion VGS: keeps MB 80 mV in saturation at low current')]

# bleed replica
for i in range(8):
    bias += [fet('nfet_01v8', 'MNL%d' % (i+1), 4, 0.5, 1, 'vbl', 'vbn', 'vss', 'vss', 'master unit, 8 for 2 Idac')]
for i in range(3):
    bias += [fet('pfet_01v8', 'MPLR%d' % (i+1), 4, 0.25, 1, 'vbl', 'vbl', 'sl0', 'vdd', 'one finger of a bleed unit, as a diode')]
bias += [res('RL0', 2, V['rl'], 'vdd', 'sl0', 'bleed degeneration unit')]

# gm replica from vmaster
for i in range(4):
    core += [fet('nfet_01v8', 'MNM%d' % (i+1), 4, 0.5, 1, 'pmas', 'vmaster', 'vss', 'vss', 'master unit, unfiltered vmaster')]
core += [fet('pfet_01v8', 'MPM0', 10, 1, 2, 'pmas', 'pmas', 'vdd', 'vdd', 'pMOS diode, L 1 for mirror accuracy')]
core += [fet('pfet_01v8', 'MPM1', 10, 1, 2, 'g1', 'pmas', 'vdd', 'vdd', 'matches MPM0: Idac into M1')]
core += [fet('pfet_01v8', 'MPM2', 10, 1, 2, 'sense_p', 'pmas', 'vdd', 'vdd', 'matches MPM0: I1 up on sense_p')]
core += [fet('pfet_01v8', 'MPM3', 10, 1, 2, 'n1', 'pmas', 'vdd', 'vdd', 'matches MPM0: I1 into MN1D')]
core += [fet('nfet_01v8', 'M1', 10, V['lb'], 2, 'g1', 'g1', 'vss', 'vss', 'unit of MB: MB/24 at MB density')]
for i in range(4):
    core += [fet('nfet_01v8', 'M2%s' % 'ABCD'[i], 10, V['lb'], 2, 'pc', 'g1', 's2', 'vss', 'K=4 unit of M1')]
core += [res('RREF', 2, V['rref'], 's2', 'vss', 'R_ref near 1 k: trim target raised for gain at ss_cold under mismatch')]
core += [fet('pfet_01v8', 'MPC0', 10, 1, 2, 'pc', 'pc', 'vdd', 'vdd', 'pMOS diode for I2, L 1')]
core += [fet('pfet_01v8', 'MPC1', 10, 1, 2, 'sense_n', 'pc', 'vdd', 'vdd', 'matches MPC0: I2 up on sense_n')]
core += [fet('pfet_01v8', 'MPC2', 10, 1, 2, 'n2', 'pc', 'vdd', 'vdd', 'matches MPC0: I2 into MN2D')]
core += [fet('nfet_01v8', 'MN1D', 4, 1, 1, 'n1', 'n1', 'vss', 'vss', 'L 1 for ro')]
core += [fet('nfet_01v8', 'MN1O', 4, 1, 1, 'sense_n', 'n1', 'vss', 'vss', 'matches MN1D: I1 down on sense_n')]
core += [fet('nfet_01v8', 'MN2D', 4, 1, 1, 'n2', 'n2', 'vss', 'vss', 'L 1 for ro')]
core += [fet('nfet_01v8', 'MN2O', 4, 1, 1, 'sense_p', 'n2', 'vss', 'vss', 'matches MN2D: I2 down on sense_p')]
core += [res('RLP', 0.35, 100, 'sense_p', 'vcm', 'load 100 k: step over 100 mV')]
core += [res('RLN', 0.35, 100, 'sense_n', 'vcm', 'load 100 k, matches RLP')]
core += [res('RCM', 0.35, 15, 'vdd', 'vcm', '15 k: sense CM about 0.5 V under vdd, off in power-down')]
# The common mode follows vmaster, not the filtered vbn: a CM drift after a
# code step leaks into the difference through the mirrors' Early effect.
core += [fet('nfet_01v8', 'MNC1', 4, 0.5, 1, 'vcm', 'vmaster', 'vss', 'vss', 'master unit: Idac/4 through RCM')]
core += [fet('nfet_01v8', 'MNC2', 4, 0.5, 1, 'vcm', 'vmaster', 'vss', 'vss', 'master unit: Idac/4 through RCM')]


def schematic(ports, devs):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           'T {Typed out by xschem/gen_core.py. Edit the script, not this file.} -400 -300 0 0 0.4 0.4 {}']
    for i, p in enumerate(ports):
        out.append('C {devices/iopin.sym} -400 %d 0 0 {name=p%d lab=%s}' % (-200 + 30 * i, i + 1, p))
    pins = {'fet': dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
            'pfet': dict(S=(20, -30), D=(20, 30), G=(-20, 0), B=(20, 0)),
            'res': dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
            'poly': dict(P=(0, -30), M=(0, 30)),
            'cap': dict(c0=(0, -30), c1=(0, 30)),
            'dio': dict(d0=(0, 30), d1=(0, -30))}
    lab = 0
    for k, (t, model, name, par, nets, why) in enumerate(devs):
        x = (k % 6) * 420
        y = (k // 6) * 220
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x - 40, y + 45))
        if t == 'fet':
            pk = 'pfet' if model.startswith('p') else 'fet'
            attr = ('name=%s\nL=%g\nW=%g\nnf=%d\nmult=1\n'
                    'ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')"\n'
                    'pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')"\n'
                    'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')"\n'
                    'ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')"\n'
                    'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')"\n'
                    'sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n') % (name, par['L'], par['W'], par['nf'], model)
            out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}' % (model, x, y, attr))
            pp = pins[pk]
        elif t == 'res':
            out.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\nW=%g\nL=%g\nmodel=res_high_po\nspiceprefix=X\nmult=1}' % (x, y, name, par['W'], par['L']))
            pp = pins['res']
        elif t == 'poly':
            out.append('C {sky130_fd_pr/res_generic_po.sym} %d %d 0 0 {name=%s\nW=%g\nL=%g\nmodel=res_generic_po\nspiceprefix=X\nmult=1}' % (x, y, name, par['W'], par['L']))
            pp = pins['poly']
        elif t == 'cap':
            out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}' % (x, y, name, par['W'], par['L']))
            pp = pins['cap']
        else:
            out.append('C {sky130_fd_pr/diode.sym} %d %d 0 0 {name=%s\nmodel=%s\narea=%g\nperim=%g\nspiceprefix=X}' % (x, y, name, model, par['area'], par['perim']))
            pp = pins['dio']
        for pin, net in nets.items():
            lab += 1
            px, py = pp[pin]
            out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x + px, y + py, 1 if px > 0 else 0, lab, net))
    return '\n'.join(out) + '\n'


folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
open(os.path.join(folder, 'virma_core.sch'), 'w').write(schematic(
    ['vdd', 'vss', 'rf_in', 'rf_out', 'vmaster', 'vgb', 'vga', 'sense_p', 'sense_n', 'vbl', 'core_out'], core))
open(os.path.join(folder, 'virma_bias.sch'), 'w').write(schematic(['vdd', 'vss', 'vbn', 'vgb', 'vga', 'vbl', 'sar'], bias))
