import csv
import glob
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

if len(sys.argv) > 1:
    source = sys.argv[1]
else:
    found = glob.glob('build/signoff/**/vco_full/tt/vco_tuning.csv', recursive=True)
    if not found:
        sys.exit('no vco_tuning.csv from a tt run of make vco-full')
    source = max(found, key=os.path.getmtime)

curves = {}
with open(source) as handle:
    for row in csv.DictReader(handle):
        curves.setdefault(int(row['band']), {})[float(row['vctrl'])] = float(row['f_ghz'])
if len(curves) != 16:
    sys.exit('expected 16 bands in %s, found %d' % (source, len(curves)))

figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
colours = plt.cm.viridis([band / 15 for band in range(16)])
for band, points in sorted(curves.items()):
    vctrl = sorted(points)
    axes.plot(vctrl, [points[v] for v in vctrl], marker='.', color=colours[band], label=str(band))
axes.axvspan(0.43, 0.77, color='0.9', zorder=0)
axes.axhspan(14.7, 15.3, color='0.85', alpha=0.5, zorder=0)
axes.set_xlabel('vctrl (V)')
axes.set_ylabel('frequency (GHz)')
axes.set_title('VCO tuning at tt, schematic, extracted ILFD as load', fontsize=9)
axes.legend(title='band', fontsize=6, title_fontsize=7, ncol=2, loc='center left', bbox_to_anchor=(1.0, 0.5))
axes.grid(alpha=0.3)
figure.tight_layout()
os.makedirs('doc/plots', exist_ok=True)
figure.savefig('doc/plots/vco_tuning.png')
print('doc/plots/vco_tuning.png from %s (schematic, extracted ILFD as load, tt)' % source)
