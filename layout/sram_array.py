import pya

rows = 16
columns = 16

pitch_x = 6.0
pitch_y = 3.5
left = 3.9
bottom = -3.3
top = rows * pitch_y + 0.2

layout = pya.Layout()
layout.dbu = 0.001

poly = layout.layer(5, 0)
contact = layout.layer(6, 0)
metal1 = layout.layer(8, 0)
metal1_text = layout.layer(8, 25)
psd = layout.layer(14, 0)
via1 = layout.layer(19, 0)
metal2 = layout.layer(10, 0)
metal2_text = layout.layer(10, 25)
via2 = layout.layer(29, 0)
metal3 = layout.layer(30, 0)
metal3_text = layout.layer(30, 25)
nwell = layout.layer(31, 0)


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, target, x, y, orientation=pya.DTrans.R0):
    target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(orientation, pya.DVector(x, y))))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut(cell, layer, x, y):
    square(cell, layer, x, y, 0.16 if layer == contact else 0.19)


# kit devices
access = device("nmos", w="0.25u", l="0.13u", ng="1")
pull_down = device("nmos", w="0.3u", l="0.13u", ng="1")
pull_up = device("pmos", w="0.15u", l="0.2u", ng="1")
read = device("nmos", w="0.5u", l="0.13u", ng="1")
precharge_device = device("pmos", w="0.4u", l="0.13u", ng="1")
keeper = device("pmos", w="0.15u", l="2u", ng="1")
substrate_tie = device("ptap1", w="0.36u", l="0.36u")
well_tie = device("ntap1", w="1u", l="0.6u")

# bit cell, centred on x = 0 with its vss rail at y = 0
bitcell = layout.create_cell("bitcell8t")

place(access, bitcell, -1.615, 1.5)
place(pull_down, bitcell, -1.045, 1.5)
place(pull_down, bitcell, 1.045, 1.5, pya.DTrans.M90)
place(access, bitcell, 1.615, 1.5, pya.DTrans.M90)
place(pull_up, bitcell, -1.11, 2.7)
place(pull_up, bitcell, 1.11, 2.7, pya.DTrans.M90)
place(read, bitcell, -3.17, 1.3)
place(read, bitcell, -2.66, 1.3)

# one pSD over both pull-ups, whose own implants stop 0.02 um apart
box(bitcell, psd, -1.29, 2.475, 1.29, 3.225)

# write wordline poly under the core
box(bitcell, poly, -1.245, 0.82, -1.115, 1.4)
box(bitcell, poly, 1.115, 0.82, 1.245, 1.4)
box(bitcell, poly, -1.245, 0.82, 1.245, 1.12)
cut(bitcell, contact, 0, 0.97)

# inverter gates, each with its contact pad on the inner side
box(bitcell, poly, -0.705, 1.95, -0.575, 2.30)
box(bitcell, poly, -0.74, 2.29, -0.54, 2.62)
box(bitcell, poly, -0.74, 2.29, -0.25, 2.59)
cut(bitcell, contact, -0.40, 2.44)
box(bitcell, poly, 0.25, 1.93, 0.705, 2.23)
box(bitcell, poly, 0.54, 2.20, 0.74, 2.62)
cut(bitcell, contact, 0.40, 2.08)

# read buffer gates
box(bitcell, poly, -2.405, 1.93, -2.105, 2.23)
cut(bitcell, contact, -2.255, 2.08)
box(bitcell, poly, -2.83, 0.60, -2.70, 1.20)
box(bitcell, poly, -2.915, 0.37, -2.615, 0.67)
cut(bitcell, contact, -2.765, 0.52)

# storage nodes
box(bitcell, metal1, -1.04, 1.52, -0.815, 2.98)
box(bitcell, metal1, -2.385, 2.00, 0.53, 2.16)
box(bitcell, metal1, 0.815, 1.52, 1.04, 2.98)
box(bitcell, metal1, -0.53, 2.36, 1.04, 2.52)

# supplies to the rails
box(bitcell, metal1, -0.465, 0, -0.305, 1.78)
box(bitcell, metal1, 0.305, 0, 0.465, 1.78)
box(bitcell, metal1, -2.08, 0, -1.92, 1.8)
box(bitcell, metal1, -0.40, 2.72, -0.24, pitch_y)
box(bitcell, metal1, 0.24, 2.72, 0.40, pitch_y)

# read node, padded to the minimum metal area
box(bitcell, metal1, -2.59, 1.15, -2.43, 1.8)

# bitline contacts up to their tracks
box(bitcell, metal1, -1.57, 1.30, -1.36, 1.795)
cut(bitcell, via1, -1.465, 1.65)
box(bitcell, metal1, 1.36, 1.30, 1.57, 1.795)
cut(bitcell, via1, 1.465, 1.65)
box(bitcell, metal1, -3.615, 1.405, -2.94, 1.695)
cut(bitcell, via1, -3.47, 1.55)

# wordline stacks
box(bitcell, metal1, -0.105, 0.72, 0.105, 1.22)
cut(bitcell, via1, 0, 0.97)
box(bitcell, metal2, -0.15, 0.72, 0.15, 1.22)
cut(bitcell, via2, 0, 0.97)
box(bitcell, metal1, -2.915, 0.35, -2.615, 0.69)
cut(bitcell, via1, -2.765, 0.52)
# the read wordline stack climbs on metal2 so that its metal3 line runs clear of the write wordline,
# which it coupled to more than to ground when the two ran side by side
box(bitcell, metal2, -2.915, 0.27, -2.615, 2.75)
cut(bitcell, via2, -2.765, 2.6)

# precharge and half keeper, hung below the row 0 vss rail
precharge = layout.create_cell("precharge")

place(precharge_device, precharge, -1.25, -1.5)
place(keeper, precharge, -0.74, -1.45)

box(precharge, poly, -0.91, -2.10, -0.78, -1.60)
box(precharge, poly, -0.91, -2.10, -0.45, -1.80)
cut(precharge, contact, -0.60, -1.95)
box(precharge, metal1, -0.75, -2.12, -0.45, -1.78)
cut(precharge, via1, -0.60, -1.95)
box(precharge, metal2, -0.75, -2.20, -0.45, -1.70)
cut(precharge, via2, -0.60, -1.95)

box(precharge, poly, 0.48, -2.10, 0.78, -1.50)
cut(precharge, contact, 0.63, -1.95)
box(precharge, metal1, 0.48, -2.12, 0.78, -1.78)
cut(precharge, via1, 0.63, -1.95)
box(precharge, metal2, 0.53, bottom, 0.73, -1.805)

box(precharge, metal1, -0.67, -1.5, -0.51, -0.60)
box(precharge, metal1, -3.615, -0.86, -0.51, -0.60)
cut(precharge, via1, -3.47, -0.73)

box(precharge, metal1, -1.18, -2.5, -1.02, -1.1)
box(precharge, metal1, 1.77, -2.5, 1.93, -1.15)

# array
array = layout.create_cell("sram_array")
width = columns * pitch_x
rail_end = width + 0.3
centres = [left + pitch_x * column for column in range(columns)]


def text(layer, name, x, y):
    array.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


for row in range(rows):
    for x in centres:
        if row % 2:
            place(bitcell, array, x, (row + 1) * pitch_y, pya.DTrans.M0)
        else:
            place(bitcell, array, x, row * pitch_y)
for x in centres:
    place(precharge, array, x, 0)

# rails and ties
vss_rails = [2 * k * pitch_y for k in range(rows // 2 + 1)]
vdd_rails = [-2.5] + [(2 * k + 1) * pitch_y for k in range(rows // 2)]
for y in vss_rails:
    box(array, metal1, 0, y - 0.14, rail_end, y + 0.14)
    for x in centres:
        # the tie's own pSD is under the minimum pSD area
        square(array, psd, x + 2.0, y, 0.54)
        place(substrate_tie, array, x + 2.0 - 0.18, y - 0.18)
        cut(array, via1, x + 2.0, y)
# the cells' rails carry vddr on the column straps; the precharge row's rail is vdd, joined on metal1 alone
for y in vdd_rails:
    box(array, metal1, 0, y - 0.14, rail_end, y + 0.14)
    tie_x = -2.6 if y < 0 else -2.4
    for x in centres:
        place(well_tie, array, x + tie_x - 0.5, y - 0.3)
        if y > 0:
            cut(array, via1, x - 2.25, y)
array.shapes(metal1_text).insert(pya.DText("vdd", pya.DTrans(pya.DVector(0.2, vdd_rails[0]))))
for y in vdd_rails[1:]:
    box(array, nwell, 0, y - 1.11, width, y + 1.11)
box(array, nwell, 0, -3.2, width, -0.6)

# column tracks
for column, x in enumerate(centres):
    for name, offset in (("rbl", -3.47), ("vddr", -2.25), ("wbl", -1.465), ("wblb", 1.465), ("vss", 2.0)):
        box(array, metal2, x + offset - 0.1, bottom, x + offset + 0.1, top)
        if column == 0 or name not in ("vddr", "vss"):
            text(metal2_text, name if name in ("vddr", "vss") else f"{name}{column}", x + offset, bottom + 0.1)
    text(metal2_text, f"sout{column}", x + 0.63, bottom + 0.1)

# wordlines
for row in range(rows):
    for name, offset in (("wwl", 0.97), ("rwl", 2.6)):
        y = (row + 1) * pitch_y - offset if row % 2 else row * pitch_y + offset
        box(array, metal3, -0.6, y - 0.12, width, y + 0.12)
        text(metal3_text, f"{name}{row}", -0.5, y)

# precharge gate line, brought down on metal2 left of column 0
box(array, metal3, -0.6, -2.07, width, -1.83)
cut(array, via2, -0.45, -1.95)
box(array, metal2, -0.55, bottom, -0.35, -1.805)
text(metal2_text, "pch_b", -0.45, bottom + 0.1)

layout.write(output)
