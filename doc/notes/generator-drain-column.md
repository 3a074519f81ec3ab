# Source and drain order of the generator

The first cut that gave the large devices partial first metal set viasrc on the even columns and viadrn
on the odd ones. The kit's generator counts its first column as a drain, so the metal1 of every column
landed at the other end from its strap. No strap touched its columns, and LVS found every finger on nets
of its own (signoff extract of signoff/pixel_core.toml).

The partial coverage now follows the generator's order. viadrn sets the even columns, viasrc the odd
ones, and on a single finger turned by 90 degrees the drain is the upper side.
