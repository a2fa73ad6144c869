import itertools
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's PCells import pya, which the standalone module serves under its own name.
sys.modules['pya'] = db
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path[:0] = [KIT, os.path.join(KIT, 'pycell4klayout-api/source/python')]
# The PCell library writes and deletes fixed file names in the temporary folder while it loads, so
# two drawings started together (the planted faults are built side by side) each get a folder.
tempfile.tempdir = tempfile.mkdtemp(prefix='core-pcells-')
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None


# DEVICES, as in spice/ota.spice, cmfb.spice and switches.spice
# name: (model, drain, gate, source, bulk, w, l, ng), widths and lengths in um
MOS = {
    # ota
    'XMI1': ('p', 'foldn', 'vgp', 'tail', 'tail', 16, 1, 2),
    'XMI2': ('p', 'foldp', 'vgn', 'tail', 'tail', 16, 1, 2),
    'XMT': ('p', 'tail', 'vbp', 'vdd', 'vdd', 16, 2, 16),
    'XMTP': ('p', 'topp', 'vbp', 'vdd', 'vdd', 7, 2, 7),
    'XMTN': ('p', 'topn', 'vbp', 'vdd', 'vdd', 7, 2, 7),
    'XMPCP': ('p', 'otap', 'vbpc', 'topp', 'vdd', 6, 1, 6),
    'XMPCN': ('p', 'otan', 'vbpc', 'topn', 'vdd', 6, 1, 6),
    'XMNCP': ('n', 'otap', 'casp', 'foldp', 'vss', 12, 0.5, 2),
    'XMNCN': ('n', 'otan', 'casn', 'foldn', 'vss', 12, 0.5, 2),
    'XMSP': ('n', 'foldp', 'cmfb', 'vss', 'vss', 14, 2, 14),
    'XMSN': ('n', 'foldn', 'cmfb', 'vss', 'vss', 14, 2, 14),
    'XMBTP': ('p', 'btailp', 'vbp', 'vdd', 'vdd', 1, 2, 1),
    'XMB1P': ('p', 'casp', 'foldp', 'btailp', 'vdd', 1, 0.5, 1),
    'XMB2P': ('p', 'bdiodep', 'vbnc', 'btailp', 'vdd', 1, 0.5, 1),
    'XMBLP1': ('n', 'bdiodep', 'bdiodep', 'vss', 'vss', 1, 4, 1),
    'XMBLP2': ('n', 'casp', 'bdiodep', 'vss', 'vss', 1, 4, 1),
    'XMBTN': ('p', 'btailn', 'vbp', 'vdd', 'vdd', 1, 2, 1),
    'XMB1N': ('p', 'casn', 'foldn', 'btailn', 'vdd', 1, 0.5, 1),
    'XMB2N': ('p', 'bdioden', 'vbnc', 'btailn', 'vdd', 1, 0.5, 1),
    'XMBLN1': ('n', 'bdioden', 'bdioden', 'vss', 'vss', 1, 4, 1),
    'XMBLN2': ('n', 'casn', 'bdioden', 'vss', 'vss', 1, 4, 1),
    'XMAP': ('n', 'topp', 'auxp', 'auxtail', 'vss', 2, 2, 1),
    'XMAN': ('n', 'topn', 'auxn', 'auxtail', 'vss', 2, 2, 1),
    'XMAT': ('n', 'auxtail', 'vbn', 'vss', 'vss', 2, 2, 2),
    'XMZNP': ('n', 'otap', 'az', 'auxp', 'vss', 0.5, 0.5, 1),
    'XMZPP': ('p', 'otap', 'azb', 'auxp', 'vdd', 1, 0.5, 1),
    'XMZNN': ('n', 'otan', 'az', 'auxn', 'vss', 0.5, 0.5, 1),
    'XMZPN': ('p', 'otan', 'azb', 'auxn', 'vdd', 1, 0.5, 1),
    # cmfb
    'XMA1': ('p', 'highap', 'cmab', 'vdd', 'vdd', 0.15, 1, 1),
    'XMA2': ('n', 'lowap', 'cma', 'sinkap', 'vss', 0.5, 0.13, 1),
    'XMA3': ('n', 'bottomap', 'cma', 'vcmfb', 'vss', 0.5, 0.13, 1),
    'XMA4': ('p', 'highan', 'cmab', 'vdd', 'vdd', 0.15, 1, 1),
    'XMA5': ('n', 'lowan', 'cma', 'sinkan', 'vss', 0.5, 0.13, 1),
    'XMA6': ('n', 'bottoman', 'cma', 'vcmfb', 'vss', 0.5, 0.13, 1),
    'XMA7': ('n', 'highap', 'cmb', 'outp', 'vss', 0.5, 0.13, 1),
    'XMA8': ('p', 'highap', 'cmbb', 'outp', 'vdd', 0.5, 0.5, 1),
    'XMA9': ('n', 'lowap', 'cmb', 'passap', 'vss', 0.5, 0.13, 1),
    'XMA10': ('p', 'lowap', 'cmbb', 'outp', 'vdd', 0.5, 0.5, 1),
    'XMA11': ('n', 'highan', 'cmb', 'outn', 'vss', 0.5, 0.13, 1),
    'XMA12': ('p', 'highan', 'cmbb', 'outn', 'vdd', 0.5, 0.5, 1),
    'XMA13': ('n', 'lowan', 'cmb', 'passan', 'vss', 0.5, 0.13, 1),
    'XMA14': ('p', 'lowan', 'cmbb', 'outn', 'vdd', 0.5, 0.5, 1),
    'XMA15': ('n', 'bottomap', 'cmb', 'cmfb', 'vss', 0.5, 0.13, 1),
    'XMA16': ('n', 'bottoman', 'cmb', 'cmfb', 'vss', 0.5, 0.13, 1),
    'XMA17': ('n', 'sinkap', 'cma', 'vss', 'vss', 0.5, 0.13, 1),
    'XMA18': ('n', 'sinkan', 'cma', 'vss', 'vss', 0.5, 0.13, 1),
    'XMA19': ('n', 'vdd', 'cmb', 'sinkap', 'vss', 0.15, 0.13, 1),
    'XMA20': ('n', 'vdd', 'cmb', 'sinkan', 'vss', 0.15, 0.13, 1),
    'XMA21': ('n', 'passap', 'cmb', 'outp', 'vss', 0.5, 0.13, 1),
    'XMA22': ('n', 'passan', 'cmb', 'outn', 'vss', 0.5, 0.13, 1),
    'XMA23': ('n', 'vdd', 'cma', 'passap', 'vss', 0.15, 0.13, 1),
    'XMA24': ('n', 'vdd', 'cma', 'passan', 'vss', 0.15, 0.13, 1),
    'XMB1': ('p', 'highbp', 'cmbb', 'vdd', 'vdd', 0.15, 1, 1),
    'XMB2': ('n', 'lowbp', 'cmb', 'sinkbp', 'vss', 0.5, 0.13, 1),
    'XMB3': ('n', 'bottombp', 'cmb', 'vcmfb', 'vss', 0.5, 0.13, 1),
    'XMB4': ('p', 'highbn', 'cmbb', 'vdd', 'vdd', 0.15, 1, 1),
    'XMB5': ('n', 'lowbn', 'cmb', 'sinkbn', 'vss', 0.5, 0.13, 1),
    'XMB6': ('n', 'bottombn', 'cmb', 'vcmfb', 'vss', 0.5, 0.13, 1),
    'XMB7': ('n', 'highbp', 'cma', 'outp', 'vss', 0.5, 0.13, 1),
    'XMB8': ('p', 'highbp', 'cmab', 'outp', 'vdd', 0.5, 0.5, 1),
    'XMB9': ('n', 'lowbp', 'cma', 'passbp', 'vss', 0.5, 0.13, 1),
    'XMB10': ('p', 'lowbp', 'cmab', 'outp', 'vdd', 0.5, 0.5, 1),
    'XMB11': ('n', 'highbn', 'cma', 'outn', 'vss', 0.5, 0.13, 1),
    'XMB12': ('p', 'highbn', 'cmab', 'outn', 'vdd', 0.5, 0.5, 1),
    'XMB13': ('n', 'lowbn', 'cma', 'passbn', 'vss', 0.5, 0.13, 1),
    'XMB14': ('p', 'lowbn', 'cmab', 'outn', 'vdd', 0.5, 0.5, 1),
    'XMB15': ('n', 'bottombp', 'cma', 'cmfb', 'vss', 0.5, 0.13, 1),
    'XMB16': ('n', 'bottombn', 'cma', 'cmfb', 'vss', 0.5, 0.13, 1),
    'XMB17': ('n', 'sinkbp', 'cmb', 'vss', 'vss', 0.5, 0.13, 1),
    'XMB18': ('n', 'sinkbn', 'cmb', 'vss', 'vss', 0.5, 0.13, 1),
    'XMB19': ('n', 'vdd', 'cma', 'sinkbp', 'vss', 0.15, 0.13, 1),
    'XMB20': ('n', 'vdd', 'cma', 'sinkbn', 'vss', 0.15, 0.13, 1),
    'XMB21': ('n', 'passbp', 'cma', 'outp', 'vss', 0.5, 0.13, 1),
    'XMB22': ('n', 'passbn', 'cma', 'outn', 'vss', 0.5, 0.13, 1),
    'XMB23': ('n', 'vdd', 'cmb', 'passbp', 'vss', 0.15, 0.13, 1),
    'XMB24': ('n', 'vdd', 'cmb', 'passbn', 'vss', 0.15, 0.13, 1),
    # switches
    'XSMPNP': ('n', 'vinp', 'smp', 'ap', 'vss', 1, 0.13, 1),
    'XSMPPP': ('p', 'vinp', 'smpb', 'ap', 'vdd', 4, 0.5, 1),
    'XSMPNN': ('n', 'vinn', 'smp', 'an', 'vss', 1, 0.13, 1),
    'XSMPPN': ('p', 'vinn', 'smpb', 'an', 'vdd', 4, 0.5, 1),
    'XBJNN': ('n', 'bp', 'bjn_e', 'bn', 'vss', 1, 0.5, 1),
    'XBJNP': ('p', 'bp', 'bjnb_e', 'bn', 'vdd', 2, 0.5, 1),
    'XBOTP': ('n', 'bp', 'bot_e', 'vcmi', 'vss', 0.5, 0.13, 1),
    'XBOTN': ('n', 'bn', 'bot_e', 'vcmi', 'vss', 0.5, 0.13, 1),
    'XCLRNP': ('n', 'ap', 'clr', 'bp', 'vss', 0.5, 0.13, 1),
    'XCLRNN': ('n', 'an', 'clr', 'bn', 'vss', 0.5, 0.13, 1),
    'XSHRP': ('n', 'tp', 'shr', 'ap', 'vss', 0.3, 0.13, 1),
    'XSHRN': ('n', 'tn', 'shr', 'an', 'vss', 0.3, 0.13, 1),
    'XFPLP': ('n', 'fp', 'fpl', 'vcmi', 'vss', 0.5, 0.13, 1),
    'XFPLN': ('n', 'fn', 'fpl', 'vcmi', 'vss', 0.5, 0.13, 1),
    # the top-plate precharge gates are drawn with drain and source exchanged, so that the top plate
    # faces its twins and the share gate in the row
    'XPRETP': ('n', 'vrefp', 'rst_e', 'tp', 'vss', 0.3, 0.13, 1),
    'XPREFP': ('n', 'fp', 'rst_e', 'vrefn', 'vss', 1, 0.13, 1),
    'XPRETN': ('n', 'vrefn', 'rst_e', 'tn', 'vss', 0.3, 0.13, 1),
    'XTWNP': ('n', 'tp', 'vss', 'tp', 'vss', 1.1, 0.13, 1),
    'XTWNN': ('n', 'tn', 'vss', 'tn', 'vss', 1.1, 0.13, 1),
    'XTWPP': ('n', 'tp', 'vss', 'tp', 'vss', 1.44, 0.13, 1),
    'XTWPN': ('n', 'tn', 'vss', 'tn', 'vss', 1.44, 0.13, 1),
    'XPREFN': ('n', 'fn', 'rst_e', 'vrefp', 'vss', 1, 0.13, 1),
    'XRSTP': ('n', 'vgp', 'rst_e', 'vcmi', 'vss', 0.5, 0.13, 1),
    'XRSTN': ('n', 'vgn', 'rst_e', 'vcmi', 'vss', 0.5, 0.13, 1),
    'XZERON': ('n', 'outp', 'zero', 'outn', 'vss', 1, 0.5, 1),
    'XZEROP': ('p', 'outp', 'zerob', 'outn', 'vdd', 2, 0.5, 1),
    'XSTRP': ('n', 'bp', 'str_e', 'vgp', 'vss', 0.5, 0.13, 1),
    'XSTRN': ('n', 'bn', 'str_e', 'vgn', 'vss', 0.5, 0.13, 1),
    'XCRSP': ('n', 'bp', 'crs_e', 'vgn', 'vss', 0.5, 0.13, 1),
    'XCRSN': ('n', 'bn', 'crs_e', 'vgp', 'vss', 0.5, 0.13, 1),
    'XAVCP': ('n', 'ap', 'avc', 'vcmi', 'vss', 1, 0.13, 1),
    'XAVCN': ('n', 'an', 'avc', 'vcmi', 'vss', 1, 0.13, 1),
}

# CAPACITORS, as in spice/caps.spice, ota.spice and cmfb.spice
# name: (top plate, bottom plate, w, l); 12.91 um units go to the array by name
UNIT = 12.91
CAPS = {
    'XCINP1': ('ap', 'bp', UNIT, UNIT),
    'XCINP2': ('ap', 'bp', UNIT, UNIT),
    'XCINP3': ('ap', 'bp', UNIT, UNIT),
    'XCINP4': ('ap', 'bp', UNIT, UNIT),
    'XCINN1': ('an', 'bn', UNIT, UNIT),
    'XCINN2': ('an', 'bn', UNIT, UNIT),
    'XCINN3': ('an', 'bn', UNIT, UNIT),
    'XCINN4': ('an', 'bn', UNIT, UNIT),
    'XCDACP1': ('tp', 'fp', UNIT, UNIT),
    'XCDACP2': ('tp', 'fp', UNIT, UNIT),
    'XCDACP3': ('tp', 'fp', UNIT, UNIT),
    'XCDACP4': ('tp', 'fp', UNIT, UNIT),
    'XCDACN1': ('tn', 'fn', UNIT, UNIT),
    'XCDACN2': ('tn', 'fn', UNIT, UNIT),
    'XCDACN3': ('tn', 'fn', UNIT, UNIT),
    'XCDACN4': ('tn', 'fn', UNIT, UNIT),
    'XCOUTP1': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP2': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP3': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP4': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP5': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP6': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP7': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTP8': ('vgp', 'outn', UNIT, UNIT),
    'XCOUTN1': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN2': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN3': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN4': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN5': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN6': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN7': ('vgn', 'outp', UNIT, UNIT),
    'XCOUTN8': ('vgn', 'outp', UNIT, UNIT),
    # ota auto-zero storage
    'XCAP1': ('auxp', 'vss', UNIT, UNIT),
    'XCAP2': ('auxp', 'vss', UNIT, UNIT),
    'XCAN1': ('auxn', 'vss', UNIT, UNIT),
    'XCAN2': ('auxn', 'vss', UNIT, UNIT),
    # cmfb
    'XCSP': ('cmfb', 'outp', 8.165, 8.165),
    'XCSN': ('cmfb', 'outn', 8.165, 8.165),
    'XCHAP': ('bottomap', 'highap', 5.77, 5.77),
    'XCLAP': ('bottomap', 'lowap', 5.77, 5.77),
    'XCHAN': ('bottoman', 'highan', 5.77, 5.77),
    'XCLAN': ('bottoman', 'lowan', 5.77, 5.77),
    'XCHBP': ('bottombp', 'highbp', 5.77, 5.77),
    'XCLBP': ('bottombp', 'lowbp', 5.77, 5.77),
    'XCHBN': ('bottombn', 'highbn', 5.77, 5.77),
    'XCLBN': ('bottombn', 'lowbn', 5.77, 5.77),
}

# The auto-zero switches take their storage side down and their output side up. Coupling
# from an OTA output onto its floating auxiliary gate is local feedback that lowers the gain
# (1.2 fF of wiring cost 10 dB at tt), so these stubs never run side by side.
DOWNWARD = {'XMZNP': 'auxp', 'XMZPP': 'auxp', 'XMZNN': 'auxn', 'XMZPN': 'auxn'}

# The share gate's input-plate stub jogs outward on Metal1, and a vss stub runs up between it and
# the top-plate stub, because the held top plate must not couple to the plate reset every cycle.
SHIELDED = {'XSHRP': 'ap', 'XSHRN': 'an'}
JOG = 0.95

# Track order of a channel where it is not alphabetical. In channel 1 the input plate's track lies
# one vss shield below the top plate's, so that the share gate's two stubs rise side by side all
# the way, with the vss stub between them.
TRACK_ORDER = {(1, 'lower'): ['bn', 'bp', 'fn', 'fp', 'an', 'ap', 'tn', 'tp']}

# METAL TRIM, um of trunk beyond the outermost pin, between the trunk's vss shields (and its twin's
# mirrored): the top plate's wiring made up to the input plate's, 0.18 fF per um, sized with the
# halving bench on the extracted core
TRIM = {((1, 'lower'), 'tp'): 42.5}

# Tracks below the array and where its outer spines arrive in channel 0. Each virtual ground
# runs beside the output that its C_OUT already ties it to; with C_OUT interleaved, each net spans
# the array and has a track of its own, and its outer spine stands on the side of its half.
BOTTOM_TRACKS = [['outn'], ['vgp'], ['vgn'], ['outp']]
OUTER_LEFT = ['outn', 'vgp']
ARRAY_TRACKS = [['vgp', 'vgn'], ['shield'], ['outn'], ['outp'], ['shield']]

# nets that hold charge while floating
QUIET = {'auxp', 'auxn', 'cmfb', 'vgp', 'vgn', 'ap', 'an', 'bp', 'bn', 'tp', 'tn'}
# Driven nets wired as mirror images all the same. The CMFB and OTA nodes beside an output
# track or spine set the OTA's offset after auto-zero through their switched charge.
MATCHED = {'outp', 'outn', 'foldp', 'foldn'}

PORTS = ('vinp vinn vrefp vrefn vcmi otap otan outp outn vbp vbpc vbnc vbn vcmfb '
         'smp smpb bjn_e bjnb_e bot_e rst_e az azb zero zerob clr shr fpl str_e crs_e avc '
         'cma cmab cmb cmbb vdd vss').split()

# MIRROR PAIRS, left half first
PAIRS = '''XMI1 XMI2  XMTP XMTN  XMPCP XMPCN  XMNCP XMNCN  XMSP XMSN  XMBTP XMBTN  XMB1P XMB1N
XMB2P XMB2N  XMBLP1 XMBLN1  XMBLP2 XMBLN2  XMAP XMAN  XMZNP XMZNN  XMZPP XMZPN
XCAP1 XCAN1  XCAP2 XCAN2  XCSP XCSN  XCHAP XCHAN  XCLAP XCLAN  XCHBP XCHBN  XCLBP XCLBN
XMA1 XMA4  XMA2 XMA5  XMA3 XMA6  XMA7 XMA11  XMA8 XMA12  XMA9 XMA13  XMA10 XMA14  XMA15 XMA16
XMB1 XMB4  XMB2 XMB5  XMB3 XMB6  XMB7 XMB11  XMB8 XMB12  XMB9 XMB13  XMB10 XMB14  XMB15 XMB16
XMA17 XMA18  XMA19 XMA20  XMA21 XMA22  XMA23 XMA24  XMB17 XMB18  XMB19 XMB20  XMB21 XMB22  XMB23 XMB24
XSMPNP XSMPNN  XSMPPP XSMPPN  XBOTP XBOTN  XCLRNP XCLRNN  XSHRP XSHRN
XFPLP XFPLN  XPRETP XPRETN  XPREFP XPREFN  XRSTP XRSTN  XTWNP XTWNN  XTWPP XTWPN
XSTRP XSTRN  XCRSP XCRSN  XAVCP XAVCN'''.split()
MIRROR = dict(zip(PAIRS[0::2], PAIRS[1::2]))
# the input pair is common-centroid, A B B A, so each half mirrors a finger of the same device
MIRROR.update({'XMI2:1': 'XMI2:0', 'XMI1:0': 'XMI1:1'})
NET_PAIRS = '''ap an  bp bn  tp tn  fp fn  vgp vgn  vinp vinn  otap otan  outp outn  foldp foldn  topp topn
casp casn  btailp btailn  bdiodep bdioden  auxp auxn  highap highan  lowap lowan  bottomap bottoman
highbp highbn  lowbp lowbn  bottombp bottombn  sinkap sinkan  passap passan  sinkbp sinkbn  passbp passbn'''.split()
NET_MIRROR = dict(zip(NET_PAIRS[0::2], NET_PAIRS[1::2]))
NET_MIRROR.update(zip(NET_PAIRS[1::2], NET_PAIRS[0::2]))

# Centre devices placed right of the one on the axis
RIGHT_OF_CENTRE = set()

# ROWS, bottom to top above the capacitor array
# (kind, well net, centre devices, left-half devices from the centre outward)
ROWS = [
    ('n', None, ['XBJNN'],
     ['XPRETP', 'XTWNP', 'XTWPP', 'XSHRP', 'XAVCP', 'XCLRNP', 'XSMPNP', 'XBOTP', 'XSTRP', 'XCRSP',
      'XRSTP', 'XFPLP', 'XPREFP']),
    ('p', 'vdd', ['XBJNP'], ['XSMPPP']),
    ('n', None, ['XMAT'], ['XMAP', 'XMZNP', 'XMNCP', 'XMBLP1', 'XMBLP2', 'XMA2', 'XMA17', 'XMA19', 'XMA3',
                           'XMA7', 'XMA9', 'XMA21', 'XMA23', 'XMA15', 'XMB2', 'XMB17', 'XMB19', 'XMB3',
                           'XMB7', 'XMB9', 'XMB21', 'XMB23', 'XMB15']),
    ('n', None, ['XZERON'], ['XMSP']),
    ('c', None, [], ['XCAP1', 'XCAP2']),
    ('p', 'tail', [], ['XMI2:1', 'XMI1:0']),
    ('p', 'vdd', ['XZEROP'], ['XMPCP', 'XMB1P', 'XMB2P', 'XMZPP', 'XMA1', 'XMA8', 'XMA10', 'XMB1', 'XMB8', 'XMB10']),
    ('p', 'vdd', ['XMT'], ['XMTP', 'XMBTP']),
    ('c', None, [], ['XCSP', 'XCHAP', 'XCLAP', 'XCHBP', 'XCLBP']),
]

# CAPACITOR ARRAY
# Columns from the left; C_IN and C_DAC sit on the two rows next to the switches, C_OUT below them.
SHARE_COLUMNS = ['CINP', 'CDACP', 'CDACP', 'CINP', 'CINN', 'CDACN', 'CDACN', 'CINN']
# The C_IN columns beside the axis leave with their bottom plates toward it, so that ap and an
# rise far apart, beside the bottom-plate join, and the C_DAC columns beside them the other way
# round too, so that no top-plate exit faces an input-plate exit.
SHARE_FLIPPED = {2, 3, 4, 5}
# C_OUTP and C_OUTN interleaved about the centre (common centroid), each mirror-symmetric
OUT_COLUMNS = ['COUTP', 'COUTN', 'COUTP', 'COUTN', 'COUTN', 'COUTP', 'COUTN', 'COUTP']
# The C_OUTN columns leave the other way round, so that each exit of a virtual ground faces the
# other virtual ground's, and no output exit faces the opposite virtual ground's.
OUT_FLIPPED = {1, 3, 4, 6}
ARRAY_ROWS = 2  # units per column in each half

# GEOMETRY, um
GAP = 1.0          # between row elements
TIE_EVERY = 12.0   # row length between substrate or well ties
PITCH = 0.8        # track pitch in a channel
TRUNK = 0.32       # channel track width on Metal3
STUB = 0.22        # Metal2 stub width
SPINE = 0.4        # Metal4 spine width
SPINE_PITCH = 1.2
PLATE = UNIT + 1.2  # Metal5 plate of a unit
UNIT_GAP = 3.5     # between plates in the array, room for a TopMetal1 shield at 1.64 um from the plates
TM1_SHIELD = 1.64  # vss TopMetal1 shield between columns and between C_OUT and the share rows
EXIT_GAP = 4.6     # between the active units and the dummy ring, where the columns leave

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'NWell': (31, 0), 'Metal3.pin': (30, 2),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('core')
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.pcells[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, net, x, y):
        self.box('Metal3.pin', x - 0.3, y - TRUNK / 2, x + 0.3, y + TRUNK / 2)
        self.top.shapes(self.index['Metal3.pin']).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # vias with their landing pads
    def via(self, cut, x, y, below, above, pad=0.4):
        self.square(cut, x, y, 0.095)
        for layer in (below, above):
            if layer:
                self.square(layer, x, y, pad / 2)

    def stack(self, x, y, low, high):
        order = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
        cuts = ['Via1', 'Via2', 'Via3', 'Via4']
        a, b = order.index(low), order.index(high)
        for k in range(a, b):
            self.via(cuts[k], x, y, order[k], order[k + 1])


def shapes_of(cell, layout, layer):
    index = layout.layer(*LAYERS[layer])
    boxes = set()
    for it in cell.begin_shapes_rec(index):
        box = it.shape().dbbox().transformed(it.dtrans())
        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(boxes)


class Element:
    """One row element in its own coordinates: shapes to add, pins, extent."""

    def __init__(self, name):
        self.name = name
        self.cell = None
        self.extra = []   # (layer, x0, y0, x1, y1)
        self.vias = []    # (kind, x, y)
        self.pins = []    # (net, x, y, direction, layer of the stub)
        self.x0 = self.x1 = self.y0 = self.y1 = 0.0

    def extent(self):
        xs = [b[1] for b in self.extra] + [b[3] for b in self.extra]
        ys = [b[2] for b in self.extra] + [b[4] for b in self.extra]
        box = self.cell.dbbox() if self.cell else db.DBox()
        xs += [box.left, box.right]
        ys += [box.bottom, box.top]
        self.x0, self.x1, self.y0, self.y1 = min(xs), max(xs), min(ys), max(ys)


def mos_element(drawing, name):
    # NAME:K is finger K of a device, drawn alone so that two devices can interleave
    device, _, finger = name.partition(':')
    model, drain, gate, source, bulk, w, l, ng = MOS[device]
    if finger:
        w, ng = w / ng, 1
    cell = drawing.pcell('nmos' if model == 'n' else 'pmos', {'w': f'{w}u', 'l': f'{l}u', 'ng': str(ng)})
    element = Element(name)
    element.cell = cell
    metal = shapes_of(cell, drawing.layout, 'Metal1')
    stripes = sorted({(b[0] + b[2]) / 2 for b in metal})
    finger = w / ng
    for k, x in enumerate(stripes):
        net = source if k % 2 == 0 else drain
        if net == SHIELDED.get(name):
            # away from the other stripe, with the vss stub halfway between the two stubs, as far
            # from either; no Via1 under the shield
            other = max(stripes) if x < max(stripes) else min(stripes)
            side = -1 if x < other else 1
            y = finger - 0.145 if finger >= 0.29 else finger / 2
            jx = x + side * JOG
            element.extra += [('Metal1', min(x - 0.08, jx - 0.105), y - 0.145,
                               max(x + 0.08, jx + 0.105), y + 0.145)]
            element.pins.append((net, jx, y, 'up', 'Metal2'))
            element.vias.append(('v1', jx, y))
            element.pins.append(('vss', (jx + other) / 2, y, 'up', 'Metal2'))
        elif net == DOWNWARD.get(name):
            y = 0.145
            element.pins.append((net, x, y, 'down', 'Metal2'))
            element.vias.append(('v1', x, y))
        else:
            y = finger - 0.145 if finger >= 0.29 else finger / 2
            element.pins.append((net, x, y, 'up', 'Metal2'))
            element.vias.append(('v1', x, y))
    poly = shapes_of(cell, drawing.layout, 'GatPoly')
    left, right = min(b[0] for b in poly), max(b[2] for b in poly)
    centre = round((left + right) / 2 / 0.005) * 0.005
    element.extra += [('GatPoly', min(left, centre - 0.15), -0.62, max(right, centre + 0.15), -0.1)]
    element.extra += [('Cont', centre - 0.08, -0.5, centre + 0.08, -0.34)]
    element.extra += [('Metal1', centre - 0.155, -0.9, centre + 0.155, -0.265)]
    element.vias.append(('v1g', centre, -0.75))
    element.pins.append((gate, centre, -0.75, 'down', 'Metal2'))
    element.extent()
    return element


def tie_element(drawing, kind, net):
    element = Element('tie')
    if kind == 'n':
        element.cell = drawing.pcell('ptap1', {'w': '0.78u', 'l': '0.78u'})
        x, y = 0.39, 0.39
    else:
        element.cell = drawing.pcell('ntap1', {'w': '1u', 'l': '1u'})
        x, y = 0.5, 0.5
    element.pins.append((net, x, y, 'up', 'Metal2'))
    element.vias.append(('v1', x, y))
    element.extent()
    return element


def cap_element(drawing, name):
    top, bottom, w, l = CAPS[name]
    element = Element(name)
    element.cell = drawing.pcell('cmim', {'w': f'{w}u', 'l': f'{l}u'})
    # bottom plate tab on the left, top plate tab on the right, both leaving upward
    plate_top = l + 0.6
    element.extra += [('Metal5', -0.6, plate_top - 0.1, 0.8, plate_top + 1.4)]
    element.vias.append(('m5', 0.1, plate_top + 0.9))
    element.pins.append((bottom, 0.1, plate_top + 0.9, 'up', 'Metal2'))
    tx = w - 1.0
    element.extra += [('TopMetal1', tx - 0.9, l - 1.0, w - 0.155, plate_top + 3.6)]
    element.extra += [('Metal5', tx - 0.4, plate_top + 1.2, tx + 0.4, plate_top + 3.2)]
    element.vias.append(('tv1', tx, plate_top + 2.6))
    element.vias.append(('m5', tx, plate_top + 1.6))
    element.pins.append((top, tx, plate_top + 1.6, 'up', 'Metal2'))
    element.extent()
    return element


def element_for(drawing, name, kind):
    return cap_element(drawing, name) if kind == 'c' else mos_element(drawing, name)


class Placed:
    def __init__(self, element, trans):
        self.element = element
        self.trans = trans

    def point(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return p.x, p.y

    def box(self):
        e = self.element
        return db.DBox(e.x0, e.y0, e.x1, e.y1).transformed(self.trans)

    def pins(self):
        return [(net, *self.point(x, y), d, layer) for net, x, y, d, layer in self.element.pins]


def draw_element(drawing, placed):
    element = placed.element
    if element.cell:
        drawing.place(element.cell, placed.trans)
    for layer, x0, y0, x1, y1 in element.extra:
        a = placed.point(x0, y0)
        b = placed.point(x1, y1)
        drawing.box(layer, a[0], a[1], b[0], b[1])
    for kind, x, y in element.vias:
        px, py = placed.point(x, y)
        if kind == 'v1':
            drawing.square('Via1', px, py, 0.095)
            # tall enough for the Metal1 area rule on a short stripe
            drawing.box('Metal1', px - 0.105, py - 0.145, px + 0.105, py + 0.305)
        elif kind == 'v1g':
            drawing.square('Via1', px, py, 0.095)
        elif kind == 'm5':
            drawing.stack(px, py, 'Metal2', 'Metal5')
        elif kind == 'tv1':
            drawing.square('TopVia1', px, py, 0.21)


def build_row(drawing, kind, well, centre, left, axis):
    """Place a row at y = 0 around the axis; returns placed elements."""
    def present(names):
        return [n for n in names if n.partition(':')[0] in (CAPS if kind == 'c' else MOS)]
    centre, left = present(centre), present(left)
    placed = []
    tie_net = 'vss' if kind == 'n' else well

    # centre group: the first device straddles the axis, the others follow to its left (or right);
    # without one, a tie sits on the axis
    items = [element_for(drawing, n, kind) for n in centre]
    if not items and tie_net:
        items = [tie_element(drawing, kind, tie_net)]
    edge = far = axis + GAP / 2
    for i, e in enumerate(items):
        if i == 0:
            right = axis + (e.x1 - e.x0) / 2
            far = right
        elif e.name in RIGHT_OF_CENTRE:
            right = far + GAP + (e.x1 - e.x0)
            far = right
        else:
            right = edge - GAP
        # mirrored, so that the left stripe carries the left-half net
        placed.append(Placed(e, db.DTrans(db.DTrans.M90, db.DVector(right + e.x0, 0))))
        if e.name not in RIGHT_OF_CENTRE:
            edge = right - (e.x1 - e.x0)

    # left half outward, mirrored into the right half
    sequence = []
    run = TIE_EVERY if centre else 0.0
    for n in left:
        e = element_for(drawing, n, kind)
        if tie_net and run + e.x1 - e.x0 > TIE_EVERY:
            sequence.append((tie_element(drawing, kind, tie_net), None))
            run = 0.0
        sequence.append((e, n))
        run += e.x1 - e.x0 + GAP
    if tie_net:
        sequence.append((tie_element(drawing, kind, tie_net), None))
    cursor = min(edge, 2 * axis - far) - GAP
    for e, n in sequence:
        dx = cursor - e.x1
        placed.append(Placed(e, db.DTrans(db.DVector(dx, 0))))
        if n is None:
            twin = e
        else:
            twin = element_for(drawing, MIRROR[n], kind)
        placed.append(Placed(twin, db.DTrans(db.DTrans.M90, db.DVector(2 * axis - dx, 0))))
        cursor = dx + e.x0 - GAP

    # a tie above the middle of a device too wide to be reached from its sides
    for pl in list(placed):
        e = pl.element
        if e.name in MOS and e.x1 - e.x0 > 1.5 * TIE_EVERY:
            stripes = sorted(x for net, x, y, d, layer in pl.pins() if d == 'up')
            middle = len(stripes) // 2
            x = (stripes[middle - 1] + stripes[middle]) / 2
            tie = tie_element(drawing, kind, tie_net)
            placed.append(Placed(tie, db.DTrans(db.DVector(x - (tie.x0 + tie.x1) / 2, e.y1 + 0.6))))
    return placed


def build_array(drawing, axis):
    """Unit array with its dummy ring; returns (placed pins, extent) with y = 0 at the ring's bottom."""
    pitch = PLATE + UNIT_GAP
    columns = len(SHARE_COLUMNS)
    total_columns = columns + 2
    width = total_columns * PLATE + (total_columns - 1) * UNIT_GAP
    x_start = axis - width / 2
    units = {}
    for name in CAPS:
        for group in ('CINP', 'CINN', 'CDACP', 'CDACN', 'COUTP', 'COUTN'):
            if name.startswith('X' + group):
                units.setdefault(group, []).append(name)
    unit_cell = drawing.pcell('cmim', {'w': f'{UNIT}u', 'l': f'{UNIT}u'})

    # row bottoms of the plates
    rows_y = [0.0]
    rows_y.append(PLATE + EXIT_GAP)
    for _ in range(2 * ARRAY_ROWS - 1):
        rows_y.append(rows_y[-1] + pitch)
    rows_y.append(rows_y[-1] + PLATE + EXIT_GAP)
    height = rows_y[-1] + PLATE

    def column_x(c):
        return x_start + c * pitch

    def unit(x, y):
        drawing.place(unit_cell, db.DTrans(db.DVector(x + 0.6, y + 0.6)))

    pins = []
    # dummy ring: plates and top metal joined all round, tied to vss
    ring = [(c, 0) for c in range(total_columns)] + [(c, len(rows_y) - 1) for c in range(total_columns)]
    ring += [(0, r) for r in range(1, len(rows_y) - 1)] + [(total_columns - 1, r) for r in range(1, len(rows_y) - 1)]
    for c, r in ring:
        x, y = column_x(c), rows_y[r]
        unit(x, y)
    for r in (0, len(rows_y) - 1):
        y = rows_y[r]
        drawing.box('Metal5', x_start, y, x_start + width, y + PLATE)
    for c in (0, total_columns - 1):
        x = column_x(c)
        drawing.box('Metal5', x, 0, x + PLATE, height)
    for c, r in ring:
        x, y = column_x(c), rows_y[r]
        drawing.box('TopMetal1', x + 0.755, y + 0.755, x + PLATE - 0.755, y + PLATE - 0.755)
    # bridges of top metal across the gaps, each with a via onto the joined plates
    for (c, r) in ring:
        x, y = column_x(c), rows_y[r]
        for dc, dr in ((1, 0), (0, 1)):
            if (c + dc, r + dr) in ring:
                if dc:
                    bx0, by0, bx1, by1 = x + PLATE - 0.9, y + PLATE / 2 - 1.0, x + pitch + 0.9, y + PLATE / 2 + 1.0
                    vx, vy = x + PLATE + UNIT_GAP / 2, y + PLATE / 2
                else:
                    gap = rows_y[r + 1] - y - PLATE
                    bx0, bx1 = x + PLATE / 2 - 1.0, x + PLATE / 2 + 1.0
                    by0, by1 = y + PLATE - 0.9, y + PLATE + gap + 0.9
                    vx, vy = x + PLATE / 2, y + PLATE + gap / 2
                    drawing.box('Metal5', x, y + PLATE, x + PLATE, y + PLATE + gap)
                drawing.box('TopMetal1', bx0, by0, bx1, by1)
                drawing.square('TopVia1', vx, vy, 0.21)
    # vss TopMetal1 shields in every gap between columns, from ring to ring, and across the gap
    # between the C_OUT rows and the share rows. The top plates are TopMetal1 strips, and side by
    # side they coupled the held C_DAC plate to the C_IN plate reset every cycle, and ap to an at
    # the axis; every column sees the same shield at the same distance, so the units stay alike.
    for c in range(total_columns - 1):
        gx = column_x(c) + PLATE + UNIT_GAP / 2
        drawing.box('TopMetal1', gx - TM1_SHIELD / 2, rows_y[0] + PLATE / 2 - 1.0,
                    gx + TM1_SHIELD / 2, rows_y[-1] + PLATE / 2 + 1.0)
    gy = rows_y[ARRAY_ROWS] + PLATE + UNIT_GAP / 2
    drawing.box('TopMetal1', column_x(0) + PLATE / 2 - 1.0, gy - TM1_SHIELD / 2,
                column_x(total_columns - 1) + PLATE / 2 + 1.0, gy + TM1_SHIELD / 2)

    # one tie on each side, because the tie's column runs beside the outer C_IN column
    tie_y = rows_y[-1] + PLATE / 2 + 3.0
    for tie_x in (column_x(0) + PLATE + UNIT_GAP / 2, 2 * axis - column_x(0) - PLATE - UNIT_GAP / 2):
        drawing.via('Via4', tie_x, tie_y, 'Metal4', None)
        pins.append(('vss', tie_x, tie_y, 'up', 'Metal4'))

    # active columns
    def column(c, group, r0, upward, mirrored):
        names = units.get(group, [])
        top_net, bottom_net = None, None
        x = column_x(c + 1)
        y0 = rows_y[r0]
        y1 = rows_y[r0 + ARRAY_ROWS - 1] + PLATE
        # a column is one strip of top metal and one of Metal5, wired as its first unit
        for r in range(ARRAY_ROWS):
            if names:
                name = names.pop(0)
                if top_net is None:
                    top_net, bottom_net = CAPS[name][0], CAPS[name][1]
                unit(x, rows_y[r0 + r])
        if top_net is None:
            return
        drawing.box('Metal5', x, y0, x + PLATE, y1)
        drawing.box('TopMetal1', x + 0.755, y0 + 0.755, x + PLATE - 0.755, y1 - 0.755)
        # exits into the gap toward the ring: plate tab on one side, top metal onto an island on the other
        sign = 1 if upward else -1
        edge = y1 if upward else y0
        near, far = (x + 1.0, x + PLATE - 2.0) if not mirrored else (x + PLATE - 1.0, x + 2.0)
        drawing.box('Metal5', near - 1.0, edge, near + 1.0, edge + sign * 2.0)
        drawing.via('Via4', near, edge + sign * 1.3, 'Metal4', None)
        pins.append((bottom_net, near, edge + sign * 1.3, 'up' if upward else 'down', 'Metal4'))
        drawing.box('TopMetal1', far - 1.0, edge - sign * 0.755, far + 1.0, edge + sign * 3.5)
        drawing.box('Metal5', far - 0.5, edge + sign * 1.2, far + 0.5, edge + sign * 3.4)
        drawing.square('TopVia1', far, edge + sign * 2.8, 0.21)
        drawing.via('Via4', far, edge + sign * 1.6, 'Metal4', None)
        pins.append((top_net, far, edge + sign * 1.6, 'up' if upward else 'down', 'Metal4'))

    for c, group in enumerate(SHARE_COLUMNS):
        column(c, group, 1 + ARRAY_ROWS, True, (c >= columns // 2) != (c in SHARE_FLIPPED))
    for c, group in enumerate(OUT_COLUMNS):
        column(c, group, 1, False, (c >= columns // 2) != (c in OUT_FLIPPED))
    left = [name for names in units.values() for name in names]
    if left:
        raise SystemExit(f'no place in the array for {" ".join(left)}')
    centres = {}
    for c, group in enumerate(SHARE_COLUMNS):
        centres.setdefault(group, []).append(column_x(c + 1) + PLATE / 2)
    return pins, (x_start, 0.0, x_start + width, height), centres


def net_side(xs, axis):
    if max(xs) < axis:
        return 'L'
    if min(xs) > axis:
        return 'R'
    return 'B'


def main(path):
    drawing = Drawing()
    axis = 0.0

    # capacitor array at the bottom
    array_pins, array_box, centres = build_array(drawing, axis)

    # rows above it; the array columns run up through the switch rows
    rows = []
    for kind, well, centre, left in ROWS:
        rows.append((kind, well, build_row(drawing, kind, well, centre, left, axis)))
    through = 2

    # channel parts: (k, 'lower') takes the pins leaving row k - 1 upward, (k, 'upper') those
    # leaving row k downward; k = 0 lies between the array and the first row, 'bottom' below the array
    parts = {}
    for k, (kind, well, placed) in enumerate(rows):
        for pl in placed:
            for net, x, y, direction, layer in pl.pins():
                key = (k + 1, 'lower') if direction == 'up' else (k, 'upper')
                parts.setdefault(key, {}).setdefault(net, []).append(x)

    # columns leaving the array upward run through the switch rows to their trunks there
    # Every column of a net reaches its first channel; a later channel only the column nearest to
    # the pins there, so that a plate's trunk in that channel stays short.
    reach = [(k + 1, 'lower') for k in range(through)]
    ups = {}
    for net, x, y, direction, layer in array_pins:
        if direction == 'up':
            ups.setdefault(net, []).append(x)
    nearest = {}
    for net, xs in ups.items():
        for c in [c for c in reach if net in parts.get(c, {})][1:]:
            centre = sum(parts[c][net]) / len(parts[c][net])
            nearest[(net, c)] = min(xs, key=lambda x: abs(x - centre))
    passes = []
    for net, x, y, direction, layer in array_pins:
        if direction == 'down':
            parts.setdefault('bottom', {}).setdefault(net, []).append(x)
            continue
        hits = [c for c in reach if net in parts.get(c, {})] or reach[:1]
        hits = hits[:1] + [c for c in hits[1:] if nearest[(net, c)] == x]
        for c in hits:
            parts.setdefault(c, {}).setdefault(net, []).append(x)
        passes.append((net, x, y, hits))

    # outer spines, beside the array, carry the C_OUT nets from below it up to channel 0
    bottom = parts.get('bottom', {})
    unplanned = set(bottom) - {n for group in BOTTOM_TRACKS for n in group}
    if unplanned:
        raise SystemExit(f'no track below the array for {" ".join(sorted(unplanned))}')
    outer = {}
    left_nets = [n for n in OUTER_LEFT if n in bottom]
    for i, n in enumerate(left_nets):
        outer[n] = array_box[0] - 2.0 - i * SPINE_PITCH
    for n in bottom:
        if n not in outer:
            outer[n] = 2 * axis - outer[NET_MIRROR[n]] if NET_MIRROR.get(n) in outer else \
                array_box[2] + 2.0 + (len(left_nets) + len(outer)) * SPINE_PITCH
    for n, x in outer.items():
        bottom[n].append(x)
        parts.setdefault((0, 'array'), {})[n] = [x]

    all_x = {}
    for part in parts.values():
        for net, xs in part.items():
            all_x.setdefault(net, []).extend(xs)
    side = {net: net_side(xs, axis) for net, xs in all_x.items()}

    # tracks: mirrored one-sided nets share a track
    def tracks(key):
        part = parts.get(key, {})
        if key in ('bottom', (0, 'array')):
            table = BOTTOM_TRACKS if key == 'bottom' else ARRAY_TRACKS
            groups = [[n for n in group if n in part or n == 'shield'] for group in table
                      if set(group) & (set(part) | {'shield'})]
            return [[f'shield{next(count)}'] if g == ['shield'] else g for g in groups]
        order, done = [], set()
        first = TRACK_ORDER.get(key, [])
        for net in sorted(part, key=lambda n: (first.index(n) if n in first else len(first), n)):
            if net in done:
                continue
            twin = NET_MIRROR.get(net)
            if side[net] != 'B' and twin in part and side[twin] not in ('B', side[net]):
                order.append([net, twin])
            else:
                order.append([net])
            done.update(order[-1])
        # The two halves of a pair that spans the row lie side by side between shields, so that
        # each half is crossed by the same stubs as its twin and has the same neighbours. Halves
        # that hold charge get a shield between them as well.
        ends = [g for g in order if len(g) == 1 and g[0] in NET_PAIRS[1::2] and NET_MIRROR[g[0]] in part]
        starts = [[NET_MIRROR[g[0]]] for g in ends]
        spanning = [g for g in starts + ends]
        middle = [g for g in order if g not in spanning]
        shielded = []

        def shield():
            if not shielded or shielded[-1][0] != 'shield':
                shielded.append(['shield'])
        for start, end in zip(starts, ends):
            shield()
            shielded.append(start)
            if end[0] in QUIET:
                shield()
            shielded += [end, ['shield']]
        for g in middle:
            if QUIET & set(g):
                shield()
                shielded += [g, ['shield']]
            else:
                shielded.append(g)
        return [[f'shield{next(count)}'] if g == ['shield'] else g for g in shielded]
    count = itertools.count()

    # vertical positions
    trunk_y = {}
    for i, group in enumerate(tracks('bottom')):
        for net in group:
            trunk_y[('bottom', net)] = array_box[1] - 1.5 - i * PITCH
    y = array_box[3]
    row_y = []
    for k in range(len(rows) + 1):
        if k > 0:
            y = max(pl.box().top for pl in rows[k - 1][2])
        y += 1.2
        for key in ((k, 'array'), (k, 'lower'), (k, 'upper')):
            for group in tracks(key):
                for net in group:
                    trunk_y[(key, net)] = y
                y += PITCH
        if k < len(rows):
            bottom = min(pl.element.y0 for pl in rows[k][2])
            y += 1.0 - bottom
            for pl in rows[k][2]:
                pl.trans = db.DTrans(pl.trans.rot, pl.trans.is_mirror(), pl.trans.disp + db.DVector(0, y))
            row_y.append(y)

    # a net whose trunks are not joined by array columns gets spines
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a
    for net, x, y, hits in passes:
        for c in hits[1:]:
            parent[find((c, net))] = find((hits[0], net))
    for net in outer:
        parent[find(('bottom', net))] = find(((0, 'array'), net))
    needs_spine = set()
    for net in all_x:
        if len({find(key) for key in trunk_y if key[1] == net}) > 1:
            needs_spine.add(net)

    # A quiet or matched pair on two tracks has each stub, column and spine of either half run as
    # far as the twin's track as well, so that the halves stay mirror images.
    def reach_y(key, net):
        twin = NET_MIRROR.get(net)
        if net in QUIET | MATCHED and (key, twin) in trunk_y:
            return [trunk_y[(key, net)], trunk_y[(key, twin)]]
        return [trunk_y[(key, net)]]

    # rows and their stubs
    off_centre = {name for kind, well, centre, left in ROWS for name in centre[1:]}
    for k, (kind, well, placed) in enumerate(rows):
        for pl in placed:
            draw_element(drawing, pl)
        if kind == 'p':
            boxes = [pl.box() for pl in placed]
            x0, x1 = min(b.left for b in boxes), max(b.right for b in boxes)
            drawing.box('NWell', x0 - 0.6, row_y[k] - 1.2, x1 + 0.6, max(b.top for b in boxes) + 0.3)
        for pl in placed:
            for net, x, y, direction, layer in pl.pins():
                key = (k + 1, 'lower') if direction == 'up' else (k, 'upper')
                ty = trunk_y[(key, net)]
                ys = reach_y(key, net) + [y]
                drawing.box('Metal2', x - STUB / 2, min(ys) - 0.145, x + STUB / 2, max(ys) + 0.145)
                drawing.via('Via2', x, ty, None, None)
                # An off-centre gate gets an open stub in the mirror position as well, because the
                # C_IN columns pass close to these stubs and would load the two plates unequally.
                if direction == 'down' and pl.element.name in off_centre:
                    mirror = 2 * axis - x
                    drawing.box('Metal2', mirror - STUB / 2, min(ys) - 0.145, mirror + STUB / 2, max(ys) + 0.145)
                    drawing.via('Via2', mirror, ty, None, None)

    # array columns on Metal4; below the array each runs down past every track, so that the
    # interleaved C_OUT nets each cross all the others
    deepest = min(ty for (key, net), ty in trunk_y.items() if key == 'bottom')
    for net, x, y, direction, layer in array_pins:
        if direction == 'down':
            ty = trunk_y[('bottom', net)]
            drawing.box('Metal4', x - 0.2, deepest - 0.2, x + 0.2, y + 0.2)
            drawing.via('Via3', x, ty, None, None)
    for net, x, y, hits in passes:
        ys = [trunk_y[(c, net)] for c in hits]
        top = max(ty for c in hits for ty in reach_y(c, net))
        drawing.box('Metal4', x - 0.2, y - 0.2, x + 0.2, top + 0.2)
        for ty in ys:
            drawing.via('Via3', x, ty, None, None)
    for net, x in outer.items():
        low, high = trunk_y[('bottom', net)], trunk_y[((0, 'array'), net)]
        top = max(reach_y((0, 'array'), net))
        drawing.box('Metal4', x - SPINE / 2, low - 0.3, x + SPINE / 2, top + 0.3)
        drawing.via('Via3', x, low, None, None)
        drawing.via('Via3', x, high, None, None)

    # spines at the edges, on the side that holds most of a net's pins; the nets that
    # hold charge get vss spines on both sides, since a long neighbour couples several fF
    def spine_side(net):
        # a matched pair has one spine each, mirrored
        if net in MATCHED:
            return 'R' if net in NET_PAIRS[1::2] else 'L'
        mean = sum(all_x[net]) / len(all_x[net])
        return 'L' if mean < axis - 2.0 else 'R' if mean > axis + 2.0 else 'B'
    # inner spines start beside the rows and step over the array columns and the outer spines
    row_x = [x for kind, well, placed in rows for pl in placed for net, x, y, d, layer in pl.pins()]
    taken = [x for net, x, y, d, layer in array_pins] + list(outer.values())

    def spine_positions(start, step, count):
        xs, x = [], start
        while len(xs) < count:
            if all(abs(x - t) > 0.8 for t in taken):
                xs.append(x)
            x += step
        return xs
    slots = []
    for n in sorted(n for n in needs_spine if spine_side(n) != 'R' and n not in QUIET):
        slots.append(n)
    for n in sorted(n for n in needs_spine if spine_side(n) != 'R' and n in QUIET):
        slots += ['vss', n]
    slots.append('vss')
    index = {}
    for i, n in enumerate(slots):
        index.setdefault(n, []).append(i)
    twins = {}
    for n in sorted(n for n in needs_spine if spine_side(n) == 'R'):
        twin = NET_MIRROR.get(n)
        twins[n] = index[twin] if twin in index else [len(slots) + len(twins)]
    count = len(slots) + len(twins)
    left_x = spine_positions(min(row_x) - 3.0, -SPINE_PITCH, count)
    right_x = [2 * axis - x for x in left_x]
    spine_x = {}
    for n in needs_spine | {'vss'}:
        xs = []
        if n in index and spine_side(n) != 'R' or n == 'vss':
            xs += [left_x[i] for i in index[n]]
        if n in twins:
            xs += [right_x[i] for i in twins[n]]
        elif n in index and spine_side(n) != 'L':
            xs += [right_x[i] for i in index[n]]
        spine_x[n] = xs
        ys = [ty for (key, net), ty in trunk_y.items()
              if key != 'bottom' and (net == n or n == 'vss' and net.startswith('shield'))]
        if n in QUIET | MATCHED and NET_MIRROR.get(n) in needs_spine:
            ys += [ty for (key, net), ty in trunk_y.items() if key != 'bottom' and net == NET_MIRROR[n]]
        for sx in xs:
            drawing.box('Metal4', sx - SPINE / 2, min(ys) - 0.3, sx + SPINE / 2, max(ys) + 0.3)

    # trunks and port labels
    labelled = set()
    for (key, net), ty in sorted(trunk_y.items(), key=lambda item: item[1]):
        twin = NET_MIRROR.get(net, net)
        if net.startswith('shield'):
            net = 'vss'
            span = list(spine_x['vss'])
        elif key == 'bottom':
            # as far as the mirror image of the twin's, so that the pair is symmetric
            span = parts[key][net] + [2 * axis - x for x in parts[key].get(twin, [])]
        else:
            span = parts[key][net] + spine_x.get(net, [])
            # a trunk also covers the mirror image of its twin's, so that the pair, or a net
            # that is its own twin, is symmetric about the axis
            if twin in parts[key]:
                span += [2 * axis - x for x in parts[key][twin] + spine_x.get(twin, [])]
        x0, x1 = min(span) - 0.3, max(span) + 0.3
        # Halves that share a track end at the least Via2 endcap toward each other, because a
        # short centre device brings its two pins within 0.6 um.
        if twin != net and trunk_y.get((key, twin)) == ty:
            if max(span) < axis:
                x1 = max(span) + 0.145
            elif min(span) > axis:
                x0 = min(span) - 0.145
        # metal trim: the trunk runs on outward between its vss shields
        trim = TRIM.get((key, net)) or TRIM.get((key, twin), 0.0)
        if trim and max(span) < axis:
            x0 -= trim
        elif trim and min(span) > axis:
            x1 += trim
        drawing.box('Metal3', x0, ty - TRUNK / 2, x1, ty + TRUNK / 2)
        for sx in spine_x.get(net, []) if key != 'bottom' else []:
            drawing.via('Via3', sx, ty, None, None)
        if net in PORTS and net not in labelled:
            drawing.label(net, x0 + 0.3, ty)
            labelled.add(net)
    missing = [p for p in PORTS if p not in labelled]
    if missing:
        raise SystemExit(f'ports without a wire: {" ".join(missing)}')

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f'core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2')


if __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else 'build/layout/core.gds')
