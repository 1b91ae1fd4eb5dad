# ----------------------------------------------------------------------
# sizes.py
# Print the primitive sizes of every kit
# ----------------------------------------------------------------------

from npath import kits


def main():
    for name in sorted(kits.KITS):
        kit = kits.load(name)
        print(f"sizes on {name}")
        for cell, values in kit.SIZES.items():
            for key, value in values.items():
                print(f"  {cell:<15} {key:<20} {value}")


if __name__ == "__main__":
    main()
