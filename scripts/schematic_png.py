#!/usr/bin/env python3
"""Draws an xschem schematic into a small PNG for the design notes."""
import os
import re
import subprocess
import sys
import tempfile


def inline_styles(svg):
    """Copies xschem's layer classes into each element, since ImageMagick's own renderer ignores classes."""
    styles = {name: " ".join(line.strip() for line in body.strip().splitlines())
              for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}

    def element(match):
        tag = match.group(0)
        layer = re.search(r'class="(l\d+)"', tag)
        if not layer or layer.group(1) not in styles:
            return tag
        own = re.search(r'\sstyle="([^"]*)"', tag)
        tag = re.sub(r'\sstyle="[^"]*"', "", tag)
        style = styles[layer.group(1)] + " " + (own.group(1) if own else "")
        return tag.replace(layer.group(0), f'style="{style}"')

    svg = re.sub(r"<(?:path|circle|rect|polygon|polyline|line|ellipse)\b[^>]*>", element, svg)
    return re.sub(r"<style.*?</style>", "", svg, flags=re.S)


def main(argv):
    if len(argv) != 4:
        print("usage: schematic_png.py CELL.sch OUT.png XSCHEMRC", file=sys.stderr)
        return 2
    schematic, png, rcfile = argv[1:]
    with tempfile.TemporaryDirectory() as folder:
        svg = os.path.join(folder, "sheet.svg")
        subprocess.run(["xschem", "-x", "-q", "--tcl", "set dark_colorscheme 0", "--svg", "--plotfile", svg,
                        "--rcfile", rcfile, schematic], check=True, capture_output=True)
        if not os.path.isfile(svg):
            print(f"schematic_png.py: xschem wrote no picture of {schematic}", file=sys.stderr)
            return 1
        inline = os.path.join(folder, "inline.svg")
        with open(svg) as source, open(inline, "w") as out:
            out.write(inline_styles(source.read()))
        # a named font, because the default one is missing here and text is dropped without it
        subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "300", inline, "-trim",
                        "-bordercolor", "white", "-border", "20", "-resize", "1600x", "-colors", "64",
                        "-depth", "8", png], check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
