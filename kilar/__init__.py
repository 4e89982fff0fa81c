"""KILAR receiver scripts"""
