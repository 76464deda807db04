# graze-span checks
