"""natdsm measurement and loop code"""
