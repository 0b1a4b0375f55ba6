import os

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
MODELS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'asap7', 'models', 'ngspice')
CORNERS = {
    'tt': ('7nm_TT.pm', 0.70, 25, 1.0, 1.0),
    'ss_hot': ('7nm_SS.pm', 0.665, 110, 1.2, 1.2),
    'ff_cold': ('7nm_FF.pm', 0.735, -40, 0.8, 0.8),
}
SPICEINIT = ('set num_threads=1\nset ng_nomodcheck\n'
             f"osdi {os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'asap7', 'models', 'osdi', 'bsimcmg.osdi')}\n")
